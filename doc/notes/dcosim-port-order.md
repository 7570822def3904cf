# Sequencer ports reversed in the co-simulation

**Seen.** Planned from the first deck: the rig listed the d_cosim ports as
`[clk rstn start c0 .. c9]`, least significant first.

**Cause.** d_cosim maps each port list onto the Verilog vectors most
significant bit first. The smoke deck showed it: code 0x155 transferred C2
first and C1 next, which is 0x155 and not the reversed 0x2AA.

**Fix.** `benches/rig.inc` lists `din = {code[9:0], start, rst_n, clk}` and
`dout = {valid, busy, en[21:0]}` from the top bit down, with a comment.
