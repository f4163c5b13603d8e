// Register clock watchdog

module clock_watchdog #(
    parameter int LIMIT  = 3,
    parameter int RESUME = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic beat,
    output logic stall
);

    logic       beat_meta;
    logic       beat_sync;
    logic       beat_last;
    logic [2:0] idle;
    logic [3:0] resumed;
    logic       moved;

    assign moved = beat_sync != beat_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            beat_meta <= 1'b0;
            beat_sync <= 1'b0;
            beat_last <= 1'b0;
            idle      <= '0;
            resumed   <= '0;
            stall     <= 1'b0;
        end else begin
            beat_meta <= beat;
            beat_sync <= beat_meta;
            beat_last <= beat_sync;

            // Count edges since the beat last moved
            if (moved)
                idle <= '0;
            else if (idle != LIMIT - 1)
                idle <= idle + 1'b1;

            // Hold the stall for several beats after the clock returns so that
            // the register domain sees it before it clears
            if (!stall) begin
                resumed <= '0;
                if (!moved && idle == LIMIT - 1)
                    stall <= 1'b1;
            end else if (moved) begin
                if (resumed == RESUME - 1)
                    stall <= 1'b0;
                else
                    resumed <= resumed + 1'b1;
            end
        end
    end

endmodule
