Divider phase register short of setup at ss
===========================================

With the divider phase registered on ckb itself, the demux bench passed at tt and ff but returned 27
errors in 128 bits at ss. There div2 and div4 reached the far slice 76 ps after clk, and the last
select edge came only 4 ps before ckb at the rising demux, which left the phase register no setup
time. The phase register is now clocked by ckb and ck delayed through four inverters, about 20 ps at
tt. That delay follows the divider delay over corners, so the rising demux gains setup and the falling
demux, whose selects change after its capture edge, keeps most of its hold margin. A standalone ss
transient read correct groups with the selects arriving from 40 ps to 125 ps after clk.
