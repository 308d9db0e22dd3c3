module test_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic TEST,
    output logic COMP_EN,
    output logic TEST_BIAS,
    output logic NORM,
    output logic REV,
    output logic KICK
);

    // Each state is its own output word {COMP_EN, TEST_BIAS, NORM, REV, KICK},
    // so every output is a flip-flop and cannot glitch. Keep synthesis from
    // recoding the state for the same reason.
    typedef enum logic [4:0] {
        NORMAL   = 5'b00100,
        ARMED    = 5'b11000,
        REVERSED = 5'b11010,
        KICKED   = 5'b11011,
        RELEASED = 5'b01000
    } state_t;

    logic   test_meta;
    logic   test_sync;
    (* fsm_encoding = "none" *) state_t state;
    state_t state_next;

    // test synchroniser
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= TEST;
            test_sync <= test_meta;
        end
    end

    // NORM and REV are both low in ARMED and RELEASED, and every path between
    // NORMAL and REVERSED passes through one of them.
    always_comb begin
        if (test_sync) begin
            case (state)
                NORMAL:   state_next = ARMED;
                ARMED:    state_next = REVERSED;
                REVERSED: state_next = KICKED;
                KICKED:   state_next = KICKED;
                default:  state_next = ARMED;
            endcase
        end else begin
            case (state)
                NORMAL:   state_next = NORMAL;
                RELEASED: state_next = NORMAL;
                default:  state_next = RELEASED;
            endcase
        end
    end

    // The next state is NORMAL while the synchroniser holds zero, so a reset
    // released close to a clock edge cannot upset the sequence.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            state <= NORMAL;
        else
            state <= state_next;
    end

    assign {COMP_EN, TEST_BIAS, NORM, REV, KICK} = state;

endmodule
