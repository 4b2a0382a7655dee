// Pins of kakvec_ctrl and the instance under test, shared by its testbenches.

// PINS
logic        clk = 1'b0;
logic        rst_n;
logic [6:0]  div;
logic        chop;
logic        quad;
logic [1:0]  gain;
logic [4:0]  trim;
logic        ck;
logic        ckin;
logic        sync;
logic [3:0]  gsel;
logic [31:0] tsel;

kakvec_ctrl dut (
    .clk   (clk),
    .rst_n (rst_n),
    .div   (div),
    .chop  (chop),
    .quad  (quad),
    .gain  (gain),
    .trim  (trim),
    .ck    (ck),
    .ckin  (ckin),
    .sync  (sync),
    .gsel  (gsel),
    .tsel  (tsel)
);
