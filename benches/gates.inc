* XSPICE cells for the gate netlist of kakvec_ctrl

* Pins follow gates.il, which fixes the order in which write_spice lists them.
* Every gate takes 10 ps and a flop 0.4 ns from clk to q, so the logic settles
* within 1 ns of a clk edge.

* BUFFERS
.subckt __BUF_ a y
abuf a y buffer_gate
.model buffer_gate d_buffer rise_delay=10p fall_delay=10p
.ends

.subckt __NOT_ a y
anot a y not_gate
.model not_gate d_inverter rise_delay=10p fall_delay=10p
.ends

* TWO-INPUT GATES
.subckt __AND_ a b y
aand [a b] y and_gate
.model and_gate d_and rise_delay=10p fall_delay=10p
.ends

.subckt __NAND_ a b y
anand [a b] y nand_gate
.model nand_gate d_nand rise_delay=10p fall_delay=10p
.ends

.subckt __OR_ a b y
aor [a b] y or_gate
.model or_gate d_or rise_delay=10p fall_delay=10p
.ends

.subckt __NOR_ a b y
anor [a b] y nor_gate
.model nor_gate d_nor rise_delay=10p fall_delay=10p
.ends

.subckt __XOR_ a b y
axor [a b] y xor_gate
.model xor_gate d_xor rise_delay=10p fall_delay=10p
.ends

.subckt __XNOR_ a b y
axnor [a b] y xnor_gate
.model xnor_gate d_xnor rise_delay=10p fall_delay=10p
.ends

* MULTIPLEXER
* y = s ? b : a. The table index is a + 2b + 4s.
.subckt __MUX_ a b s y
amux [a b s] y mux_gate
.model mux_gate d_lut table_values="01010011" rise_delay=10p fall_delay=10p
.ends

* FLOPS WITH ACTIVE-LOW ASYNCHRONOUS RESET OR SET
.subckt __DFF_PN0_ d c r q
areset r reset reset_inverter
.model reset_inverter d_inverter rise_delay=10p fall_delay=10p
aflop d c null reset q null reset_flop
.model reset_flop d_dff clk_delay=0.4n set_delay=0.4n reset_delay=0.4n
+ rise_delay=1p fall_delay=1p ic=0
.ends

.subckt __DFF_PN1_ d c r q
aset r set set_inverter
.model set_inverter d_inverter rise_delay=10p fall_delay=10p
aflop d c set null q null set_flop
.model set_flop d_dff clk_delay=0.4n set_delay=0.4n reset_delay=0.4n
+ rise_delay=1p fall_delay=1p ic=1
.ends
