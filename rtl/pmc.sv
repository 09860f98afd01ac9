// =============================================================================
// pmc.sv    KEDRING power-mode controller
// =============================================================================

module pmc (
    input  logic clk,
    input  logic en,
    input  logic rst_n,
    output logic bias_en,
    output logic pre,
    output logic ring_en,
    output logic cmp_en,
    output logic ph_en,
    output logic valid
);

    // EN low clears at once, so power-down needs no clock edge. EN only
    // rises just after a rising edge, so the release is synchronous.
    logic clear_n;
    assign clear_n = en & rst_n;

    // Wake-up in half periods
    logic awake;
    logic running;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) awake <= 1'b0;
        else          awake <= en;

    always_ff @(negedge clk or negedge clear_n)
        if (!clear_n) running <= 1'b0;
        else          running <= awake;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) valid <= 1'b0;
        else          valid <= running;

    // Enables
    assign bias_en = awake;
    assign pre     = awake & ~running;
    assign ring_en = running;
    assign cmp_en  = running;
    assign ph_en   = running;

endmodule
