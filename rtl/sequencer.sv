// Start-up and calibration sequencer

module sequencer (
    input  logic       clk_reg,
    input  logic       cnt_clk,
    input  logic       rst_n,

    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    input  logic       rf_good,
    input  logic       fll_busy,
    input  logic       drift_lo,
    input  logic       drift_hi,

    output logic       bias_en,
    output logic       filt_short,
    output logic [3:0] band,
    output logic       fll_en,
    output logic       fll_clr,
    output logic       sspd_en,
    output logic       preset,
    output logic [2:0] trim,
    output logic       out_div2,

    output logic       lock,
    output logic       cal_fail
);

    localparam int COUNT_WIDTH  = 10;

    localparam int BIAS_MIN     = 128;
    localparam int BIAS_MAX     = 1024;
    localparam int SETTLE       = 16;
    localparam int WINDOW_SPAN  = 256;
    localparam int TARGET       = 256;
    localparam int QUIET        = 128;
    localparam int SYNC_DELAY   = 2;
    localparam int FLL_MAX      = 512;
    localparam int HANDOVER_LEN = 32;

    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_BAND   = 2'd1;
    localparam logic [1:0] ADDR_TRIM   = 2'd2;
    localparam logic [1:0] ADDR_STATUS = 2'd3;

    typedef enum logic [2:0] {
        BIAS     = 3'd0,
        SEARCH   = 3'd1,
        FLL      = 3'd2,
        WINDOW   = 3'd3,
        HANDOVER = 3'd4,
        LOCKED   = 3'd5,
        DRIFT    = 3'd6,
        FAIL     = 3'd7
    } state_t;

    // Reset per clock domain
    logic rst_reg_n;
    logic rst_cnt_n;

    reset_sync reset_reg (.clk(clk_reg), .rst_n(rst_n), .rst_sync_n(rst_reg_n));
    reset_sync reset_cnt (.clk(cnt_clk), .rst_n(rst_n), .rst_sync_n(rst_cnt_n));

    // Oscillator-side counter and watchdog
    logic [COUNT_WIDTH-1:0] cnt_gray;
    logic                   beat;
    logic                   stall;

    gray_counter #(.WIDTH(COUNT_WIDTH)) counter (
        .clk(cnt_clk), .rst_n(rst_cnt_n), .gray(cnt_gray)
    );

    clock_watchdog watchdog (
        .clk(cnt_clk), .rst_n(rst_cnt_n), .beat(beat), .stall(stall)
    );

    // Synchronise into clk_reg
    logic [COUNT_WIDTH-1:0] cnt_gray_sync;
    logic                   rf_good_sync;
    logic                   fll_busy_sync;
    logic                   drift_lo_sync;
    logic                   drift_hi_sync;
    logic                   stall_sync;

    bit_sync #(.WIDTH(COUNT_WIDTH)) sync_count (
        .clk(clk_reg), .rst_n(rst_reg_n), .in(cnt_gray), .out(cnt_gray_sync)
    );

    bit_sync #(.WIDTH(5)) sync_status (
        .clk(clk_reg), .rst_n(rst_reg_n),
        .in({rf_good, fll_busy, drift_lo, drift_hi, stall}),
        .out({rf_good_sync, fll_busy_sync, drift_lo_sync, drift_hi_sync, stall_sync})
    );

    // Convert the count to binary
    logic [COUNT_WIDTH-1:0] cnt_bin;

    always_comb
        for (int i = 0; i < COUNT_WIDTH; i++)
            cnt_bin[i] = ^(cnt_gray_sync >> i);

    // Registers
    logic       override_en;
    logic       drift_track_en;
    logic [3:0] band_override;
    logic       loss_of_lock;
    logic       lock_held;
    logic       drift;

    logic write_ctrl;
    logic write_band;
    logic write_trim;
    logic write_status;
    logic override_load;
    logic [3:0] override_band;

    assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
    assign write_band   = reg_we && reg_addr == ADDR_BAND;
    assign write_trim   = reg_we && reg_addr == ADDR_TRIM;
    assign write_status = reg_we && reg_addr == ADDR_STATUS;

    assign override_load = (write_ctrl && reg_wdata[0] && !override_en)
                        || (write_band && override_en);
    assign override_band = write_band ? reg_wdata[3:0] : band_override;

    assign drift = drift_lo_sync || drift_hi_sync;

    // Clear lock at once on a stalled reference, without waiting for clk_reg
    assign lock = lock_held && !stall;

    // Read back registers
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {5'd0, out_div2, drift_track_en, override_en};
            ADDR_BAND:   reg_rdata = {4'd0, band_override};
            ADDR_TRIM:   reg_rdata = {5'd0, trim};

            // Show a stall as loss of lock before clk_reg can record it
            default:     reg_rdata = {band, drift, cal_fail,
                                      loss_of_lock || (lock_held && stall), lock};
        endcase
    end

    // Running count difference
    logic [COUNT_WIDTH-1:0] ref_count;
    logic [COUNT_WIDTH-1:0] count_diff;
    logic [COUNT_WIDTH-1:0] diff_start;
    logic [COUNT_WIDTH-1:0] diff_moved;
    logic                   slipped;

    assign count_diff = cnt_bin - ref_count;
    assign diff_moved = count_diff - diff_start;
    assign slipped    = !(diff_moved == '0 || diff_moved == 1
                       || diff_moved == {COUNT_WIDTH{1'b1}});

    // State machine
    state_t                 state;
    state_t                 state_next;
    logic [10:0]            timer;
    logic [10:0]            timer_next;
    logic [7:0]             window;
    logic [7:0]             window_next;
    logic [3:0]             band_next;
    logic [1:0]             search_bit;
    logic [1:0]             search_bit_next;
    logic [COUNT_WIDTH-1:0] count_start;
    logic [COUNT_WIDTH-1:0] search_count;
    logic [COUNT_WIDTH-1:0] count_kept;
    logic [COUNT_WIDTH-1:0] count_kept_next;
    logic [COUNT_WIDTH-1:0] count_dropped;
    logic [COUNT_WIDTH-1:0] count_dropped_next;
    logic                   recount;
    logic                   recount_next;
    logic                   quiet;
    logic                   quiet_next;
    logic                   lost;

    assign search_count = cnt_bin - count_start;

    // Distance of a search count from the target
    function automatic logic [COUNT_WIDTH-1:0] miss(input logic [COUNT_WIDTH-1:0] count);
        miss = count >= TARGET ? count - TARGET[COUNT_WIDTH-1:0] : TARGET[COUNT_WIDTH-1:0] - count;
    endfunction

    always_comb begin
        state_next         = state;
        timer_next         = timer + 1'b1;
        window_next        = window;
        band_next          = band;
        search_bit_next    = search_bit;
        count_kept_next    = count_kept;
        count_dropped_next = count_dropped;
        recount_next       = recount;
        quiet_next         = quiet;
        lost               = 1'b0;

        case (state)
            BIAS: begin
                if (rf_good_sync && timer >= BIAS_MIN - 1) begin
                    state_next         = SEARCH;
                    timer_next         = '0;
                    search_bit_next    = 2'd3;
                    count_kept_next    = '0;
                    count_dropped_next = '1;
                    recount_next       = 1'b0;
                    if (!override_en)
                        band_next = 4'b1000;
                end else if (timer == BIAS_MAX - 1) begin
                    state_next = FAIL;
                end
            end

            SEARCH: begin
                if (override_en) begin
                    if (timer == SETTLE - 1) begin
                        state_next  = FLL;
                        timer_next  = '0;
                        window_next = '0;
                    end
                end else if (timer == SETTLE + WINDOW_SPAN - 1) begin
                    timer_next = '0;

                    // Drop the trial bit when the oscillator is too fast, and keep its count
                    if (recount)
                        count_kept_next = search_count;
                    else if (search_count >= TARGET) begin
                        band_next[search_bit] = 1'b0;
                        count_dropped_next    = search_count;
                    end else
                        count_kept_next = search_count;

                    // Try the next bit, count band 0 once more since no trial counted it, or choose
                    if (search_bit != 2'd0) begin
                        search_bit_next              = search_bit - 1'b1;
                        band_next[search_bit - 1'b1] = 1'b1;
                    end else if (band_next == 4'd0 && !recount) begin
                        recount_next = 1'b1;
                    end else begin
                        state_next   = FLL;
                        window_next  = '0;
                        recount_next = 1'b0;

                        // Keep the band whose count lies nearer the target, the lower on a tie
                        if (band_next != 4'd15 && miss(count_dropped_next) < miss(count_kept_next))
                            band_next = band_next + 1'b1;
                    end
                end
            end

            FLL: begin
                window_next = window + 1'b1;

                // Sample the flag once its synchronised copy covers the window
                if (window == QUIET + SYNC_DELAY - 1) begin
                    window_next = '0;
                    if (!fll_busy_sync) begin
                        state_next = WINDOW;
                        quiet_next = 1'b1;
                    end
                end
                if (state_next == FLL && timer == FLL_MAX - 1) begin
                    state_next = WINDOW;
                    quiet_next = 1'b0;
                end
            end

            WINDOW: begin
                timer_next  = '0;
                window_next = '0;
                if (drift && !override_en) begin
                    if ((drift_hi_sync && band == 4'd15) || (drift_lo_sync && band == 4'd0))
                        state_next = FAIL;
                    else begin
                        state_next = FLL;
                        band_next  = drift_hi_sync ? band + 1'b1 : band - 1'b1;
                    end
                end else if (quiet)
                    state_next = HANDOVER;
                else
                    state_next = FAIL;
            end

            HANDOVER: begin
                if (slipped) begin
                    state_next  = FLL;
                    timer_next  = '0;
                    window_next = '0;
                end else if (timer == HANDOVER_LEN - 1)
                    state_next = LOCKED;
            end

            LOCKED: begin
                if (slipped) begin
                    state_next  = FLL;
                    timer_next  = '0;
                    window_next = '0;
                    lost        = 1'b1;
                end else if (drift && drift_track_en && !override_en
                             && !(drift_hi_sync && band == 4'd15)
                             && !(drift_lo_sync && band == 4'd0)) begin
                    state_next = DRIFT;
                    band_next  = drift_hi_sync ? band + 1'b1 : band - 1'b1;
                end
            end

            DRIFT: begin
                state_next  = FLL;
                timer_next  = '0;
                window_next = '0;
            end

            default: begin
                timer_next = timer;
            end
        endcase

        // Restart through FLL after the reference has stopped
        if (stall_sync && state != BIAS && state != FAIL) begin
            lost        = lost || state == LOCKED || state == DRIFT;
            timer_next  = '0;
            window_next = '0;
            if (state == SEARCH && !override_en) begin
                state_next         = SEARCH;
                search_bit_next    = 2'd3;
                band_next          = 4'b1000;
                count_kept_next    = '0;
                count_dropped_next = '1;
                recount_next       = 1'b0;
            end else
                state_next = FLL;
        end

        // Load the override band and restart at FLL
        if (override_load) begin
            band_next = override_band;
            if (state != BIAS) begin
                state_next  = FLL;
                timer_next  = '0;
                window_next = '0;
            end
        end
    end

    always_ff @(posedge clk_reg or negedge rst_reg_n) begin
        if (!rst_reg_n) begin
            state          <= BIAS;
            timer          <= '0;
            window         <= '0;
            band           <= 4'd8;
            search_bit     <= 2'd3;
            count_kept     <= '0;
            count_dropped  <= '1;
            recount        <= 1'b0;
            quiet          <= 1'b0;
            count_start    <= '0;
            ref_count      <= '0;
            diff_start     <= '0;
            beat           <= 1'b0;

            override_en    <= 1'b0;
            drift_track_en <= 1'b0;
            out_div2       <= 1'b0;
            band_override  <= 4'd8;
            trim           <= 3'd4;
            loss_of_lock   <= 1'b0;

            bias_en        <= 1'b0;
            filt_short     <= 1'b0;
            preset         <= 1'b0;
            fll_en         <= 1'b0;
            fll_clr        <= 1'b0;
            sspd_en        <= 1'b0;
            lock_held      <= 1'b0;
            cal_fail       <= 1'b0;
        end else begin
            state         <= state_next;
            timer         <= timer_next;
            window        <= window_next;
            band          <= band_next;
            search_bit    <= search_bit_next;
            count_kept    <= count_kept_next;
            count_dropped <= count_dropped_next;
            recount       <= recount_next;
            quiet         <= quiet_next;
            ref_count     <= ref_count + 1'b1;
            beat          <= !beat;

            // Mark the start of each search count
            if (state == SEARCH && timer == SETTLE - 1)
                count_start <= cnt_bin;

            // Take the count difference at handover
            if (state_next == HANDOVER && state != HANDOVER)
                diff_start <= count_diff;

            // Write registers
            if (write_ctrl) begin
                override_en    <= reg_wdata[0];
                drift_track_en <= reg_wdata[1];
                out_div2       <= reg_wdata[2];
            end
            if (write_band)
                band_override <= reg_wdata[3:0];
            if (write_trim)
                trim <= reg_wdata[2:0];

            // Keep loss of lock until a one is written to it
            if (lost)
                loss_of_lock <= 1'b1;
            else if (write_status && reg_wdata[1])
                loss_of_lock <= 1'b0;

            // Drive the analog controls from the next state
            bias_en    <= 1'b1;
            filt_short <= state_next == BIAS;
            preset     <= state_next == SEARCH;
            fll_en     <= state_next == FLL || state_next == WINDOW;
            fll_clr    <= state_next == FLL && window_next == '0;
            sspd_en    <= state_next == HANDOVER || state_next == LOCKED || state_next == DRIFT;
            lock_held  <= state_next == LOCKED;
            cal_fail   <= state_next == FAIL;
        end
    end

endmodule
