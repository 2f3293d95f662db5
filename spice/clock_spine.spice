* =============================================================================
* clock_spine.spice : estimated wire of the strobe spine
* =============================================================================
* Each bit slice is 10 um of spine, 50 ohm and 2 fF at wirek = 1. The spine is
* driven from its middle, so each branch carries eight slices.

.subckt spine_branch in t1 t2 t3 t4 t5 t6 t7 t8 vss
R1 in t1 {50*rscale}
C1 t1 vss {2f*wirek}
R2 t1 t2 {50*rscale}
C2 t2 vss {2f*wirek}
R3 t2 t3 {50*rscale}
C3 t3 vss {2f*wirek}
R4 t3 t4 {50*rscale}
C4 t4 vss {2f*wirek}
R5 t4 t5 {50*rscale}
C5 t5 vss {2f*wirek}
R6 t5 t6 {50*rscale}
C6 t6 vss {2f*wirek}
R7 t6 t7 {50*rscale}
C7 t7 vss {2f*wirek}
R8 t7 t8 {50*rscale}
C8 t8 vss {2f*wirek}
.ends spine_branch
