// MEDRO trim register

`include "medro_retune_table.svh"

module medro_trim #(
    // Signed six-bit corrections for four groups of the factory code by sixteen temperature
    // codes, entry (g, n) in bits 6(16g+n)+5 to 6(16g+n)
    parameter logic [383:0] CORRECTIONS = `MEDRO_RETUNE_CORRECTIONS
) (
    input  logic       clk_out,
    input  logic       rst_n,
    input  logic [5:0] factory_code,
    input  logic [3:0] temp_code,
    input  logic       retune_en,
    output logic [5:0] trim
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [3:0] temp_meta, temp_sync, temp_last;
    logic [1:0] enable_sync;
    logic [5:0] entry;
    logic [5:0] trim_q;
    logic       running;
    logic signed [5:0] correction;
    logic signed [7:0] target;
    logic [5:0] clamped;

    // Look up the bin in the factory code's group and add it to the factory code, never to
    // the last output
    assign entry = {factory_code[5:4], temp_last};
    assign correction = CORRECTIONS[6 * entry +: 6];
    assign target = $signed({2'b00, factory_code}) + {{2{correction[5]}}, correction};
    assign clamped = target < 0 ? 6'd0 : target > 63 ? 6'd63 : target[5:0];

    // Release the reset on a clock edge
    always_ff @(posedge clk_out or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= '0;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end
    assign reset_n = reset_sync[1];

    // Synchronise the radio's code and enable to clk_out
    always_ff @(posedge clk_out or negedge reset_n) begin
        if (!reset_n) begin
            temp_meta   <= '0;
            temp_sync   <= '0;
            temp_last   <= '0;
            enable_sync <= '0;
        end else begin
            temp_meta   <= temp_code;
            temp_sync   <= temp_meta;
            temp_last   <= temp_sync;
            enable_sync <= {enable_sync[0], retune_en};
        end
    end

    // Update only once the code has been the same on two edges, so that a code caught
    // mid-change by the synchroniser never reaches the pins
    always_ff @(posedge clk_out or negedge reset_n) begin
        if (!reset_n) begin
            trim_q  <= '0;
            running <= 1'b0;
        end else begin
            running <= 1'b1;
            if (!enable_sync[1]) begin
                trim_q <= factory_code;
            end else if (temp_sync == temp_last) begin
                trim_q <= clamped;
            end
        end
    end

    // Pass the factory pins through until trim_q has been loaded. An asynchronous reset can
    // only load a constant into a flop, so it clears running instead of loading factory_code
    // into trim_q.
    assign trim = running ? trim_q : factory_code;

endmodule
