// Hostile power-up states of the SAR controller instance sar, put in by hierarchical assignment.
// SEED names an int of the caller, which $random moves on.

`define SAR_SYNCHRONISERS_HIGH \
    begin \
        {sar.run_meta, sar.run_sync, sar.run_last} = 3'b111; \
        {sar.ok_meta, sar.ok_sync, sar.ok_last} = 3'b111; \
    end

// ready high on a random code
`define SAR_CALIBRATED_STATE(SEED) \
    begin \
        sar.state = sar.DONE; \
        sar.trial = 7'd1; \
        sar.code = 7'($random(SEED)); \
        sar.calibrated = 1'b1; \
        sar.failed = 1'b0; \
        `SAR_SYNCHRONISERS_HIGH \
    end

// a search with four bits decided
`define SAR_HALF_DONE_STATE(SEED) \
    begin \
        sar.state = sar.SEARCH; \
        sar.trial = 7'b0001000; \
        sar.code = 7'($random(SEED)) | 7'b0001000; \
        sar.calibrated = 1'b0; \
        sar.failed = 1'b0; \
        sar.settle_count = 2'd3; \
        `SAR_SYNCHRONISERS_HIGH \
    end
