// Hostile power-up states of the SAR controller instance sar, put in by hierarchical assignment.
// SEED names an int of the caller, which $random moves on.

`define SAR_SYNCHRONISERS_HIGH \
    begin \
        {sar.run_meta, sar.run_sync, sar.run_last} = 3'b111; \
        {sar.ok_meta, sar.ok_sync, sar.ok_last} = 3'b111; \
    end

// A recal edge about to be seen and a band change one edge from complete, so that a flop
// left out of the reset starts a pass.
`define SAR_PASS_PENDING \
    begin \
        {sar.recal_meta, sar.recal_sync, sar.recal_last} = 3'b110; \
        {sar.high_meta, sar.high_sync} = 2'b00; \
        sar.band = 1'b1; \
        sar.band_count = 2'd3; \
    end

// ready high on a random code
`define SAR_CALIBRATED_STATE(SEED) \
    begin \
        sar.state = sar.DONE; \
        sar.trial = 7'd1; \
        sar.code = 7'($random(SEED)); \
        sar.start_code = sar.code; \
        sar.calibrated = 1'b1; \
        sar.failed = 1'b0; \
        sar.tracking = 1'b0; \
        `SAR_SYNCHRONISERS_HIGH \
        `SAR_PASS_PENDING \
    end

// a search with four bits decided
`define SAR_HALF_DONE_STATE(SEED) \
    begin \
        sar.state = sar.SEARCH; \
        sar.trial = 7'b0001000; \
        sar.code = 7'($random(SEED)) | 7'b0001000; \
        sar.start_code = sar.code; \
        sar.calibrated = 1'b0; \
        sar.failed = 1'b0; \
        sar.tracking = 1'b0; \
        sar.settle_count = 2'd3; \
        `SAR_SYNCHRONISERS_HIGH \
        `SAR_PASS_PENDING \
    end

// a pass walking from a random code, with cal_en high
`define SAR_PASS_STATE(SEED) \
    begin \
        if ($random(SEED) & 1) sar.state = sar.PASS_DOWN; \
        else sar.state = sar.PASS_UP; \
        sar.trial = 7'd1; \
        sar.code = 7'($random(SEED)); \
        sar.start_code = 7'($random(SEED)); \
        sar.calibrated = 1'b1; \
        sar.failed = 1'b0; \
        sar.tracking = 1'b1; \
        sar.settle_count = 2'd0; \
        `SAR_SYNCHRONISERS_HIGH \
        `SAR_PASS_PENDING \
    end
