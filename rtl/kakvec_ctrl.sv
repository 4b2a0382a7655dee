// Chopper clock divider and static gain and trim decoder for Kakvec.
module kakvec_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  div,
    input  logic        chop,
    input  logic        quad,
    input  logic [1:0]  gain,
    input  logic [4:0]  trim,
    output logic        ck,
    output logic        ckin,
    output logic        sync,
    output logic [3:0]  gsel,
    output logic [31:0] tsel
);

    // PERIOD SETTINGS
    logic [6:0] k_pin;
    logic [6:0] k_held;
    logic       quad_held;
    logic       chop_held;

    assign k_pin = (div < 7'd2) ? 7'd2 : div;

    // COUNTER
    // Reset leaves the count at its top value, which is terminal for every k,
    // so the first clk edge after reset is a wrap that loads the pins and
    // starts count 0 with ck_i and sync rising.
    logic [8:0] count;
    logic [8:0] count_next;
    logic [8:0] terminal;
    logic       wrap;

    assign terminal   = {k_held, 2'b00} - 9'd1;
    assign wrap       = count >= terminal;
    assign count_next = wrap ? 9'd0 : count + 9'd1;

    // NEXT PHASE
    logic [6:0]  k_next;
    logic        quad_next;
    logic        chop_next;
    logic [9:0]  k1;
    logic [9:0]  k2;
    logic [9:0]  k3;
    logic [9:0]  position;
    logic        cki_next;
    logic        ckq_next;
    logic        ck_next;

    assign k_next    = wrap ? k_pin : k_held;
    assign quad_next = wrap ? quad  : quad_held;
    assign chop_next = wrap ? chop  : chop_held;

    assign k1       = {3'b000, k_next};
    assign k2       = {2'b00, k_next, 1'b0};
    assign k3       = k1 + k2;
    assign position = {1'b0, count_next};

    assign cki_next = position < k2;
    assign ckq_next = (position >= k3) || (position < k1);
    assign ck_next  = quad_next ? ckq_next : cki_next;

    // REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count     <= 9'h1ff;
            k_held    <= 7'd2;
            quad_held <= 1'b0;
            chop_held <= 1'b0;
            ck        <= 1'b0;
            ckin      <= 1'b1;
            sync      <= 1'b0;
        end else begin
            count     <= count_next;
            k_held    <= k_next;
            quad_held <= quad_next;
            chop_held <= chop_next;
            ck        <= ck_next;
            ckin      <= chop_next ? ck_next : 1'b1;
            sync      <= wrap;
        end
    end

    // STATIC SELECTS
    assign gsel = 4'b0001 << gain;
    assign tsel = 32'h0000_0001 << trim;

endmodule
