Training phase time-out read the previous phase's timer
=======================================================

On the first cycle of a new phase the time-out compared the timer of the phase before it, which had
run close to its limit, so a phase could end as timed out before it had issued a read. The time-out
now fires only when the registered phase equals the phase whose timer is compared.
