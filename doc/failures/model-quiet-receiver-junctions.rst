Quiet receivers without their junction load
===========================================

The front-end decks of the link model and of the front-end testbench hold the 16 quiet receivers on
the bias lines as one parallel copy of ``rx_af`` and ``d2c``. The copy multiplied every ``nfin`` by 16
and scaled the resistors and capacitors, but it kept the source and drain junction areas and
perimeters (``asej``, ``adej``, ``psej``, ``pdej``) of a single copy. BSIM-CMG takes these as the
device's totals, so the quiet receivers carried a sixteenth of their junction capacitance and
leakage. The fault was found while the crossed corners were brought up.

The copy now multiplies all four junction terms with the fins, and a transistor line that lacks any
of the five terms, or holds one twice, stops the deck with an error. The scaled copy was checked
against 16 separate instances of both cells in the AC deck of the front end at tt: the response
agreed within 2e-7 of its value at every frequency, and the gain, poles, noise and output common mode
agreed to the printed digits.

The effect on the model is small, because the quiet receivers' pads are idle and only their bias
and supply nodes see the added junctions. The model bench was run at each corner on the release
candidate dd144cc and on commit 20a7fc6, which holds this change alone, one after the other. It gave
the changes below, and no other figure of the model moved (training time and failures included).

============  ====================  ===========  ===========  =========
Corner        Figure                Before       After        Change
============  ====================  ===========  ===========  =========
tt            budget_margin_mv      141.5439     141.5442     +0.0003
tt            rx_fit_error_pct      7.208        7.207        -0.001
ss            budget_margin_mv      144.9317     144.9319     +0.0002
ss            rx_eye_height_mv      558.5665     558.5662     -0.0003
ff            budget_margin_mv      44.4393      44.4389      -0.0004
ff            rx_fit_error_pct      6.702        6.701        -0.001
ff            rx_eye_height_mv      665.5776     665.5778     +0.0002
ff            eye_height_mv         1468.9554    1468.9553    -0.0001
ss_wire2x     budget_margin_mv      141.6959     141.6961     +0.0002
ss_wire2x     rx_eye_height_mv      549.7429     549.7426     -0.0003
ss_wire2x     budget_sampler_mv     353.8480     353.8481     +0.0001
============  ====================  ===========  ===========  =========

The front-end deck of the model still starts at the four crossed corners from the nodeset of its
power-up run (failure note crossed-lane-start).
