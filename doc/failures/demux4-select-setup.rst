Demux selects decoded in front of every flop
============================================

The first demux4 captured the sampler output in even and odd flops enabled by div2, and moved the bits
on through hold and output flops enabled by div2 and div4 decoded with a NAND and an inverter in front
of each pass-gate multiplexer. In the rising demux the selects change about 50 ps after clk and must
settle before ckb rises 100 ps after clk, and the decode, multiplexer and master latch took the rest.
The tt demux bench with the faster divider left q0 to q3 of the rising demux stuck (36 errors in 128
bits) while the falling demux, whose selects change after its capture edge, was error free. The cell
now registers div2 and div4 once on ckb, through both rails of each pair into the master latch, and
decodes the load of the output stage one slot ahead from that register, while the data runs through a
plain four-stage shift register. A standalone transient then read correct groups with the selects
arriving anywhere up to 94 ps after clk at tt.
