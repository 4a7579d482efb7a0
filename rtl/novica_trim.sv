// NOVICA offset trim sequencer

`timescale 1ns / 1ps

module novica_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bypass,
    input  logic       comp,
    output logic       trim_en,
    output logic       eq,
    output logic       strobe,
    output logic [5:0] code,
    output logic       done
);

    localparam int SettleClocks = 150;
    localparam int EqualizeClocks = 3;
    localparam int IntegrateClocks = 15;
    localparam int StrobeClocks = 2;
    localparam int BitClocks = EqualizeClocks + IntegrateClocks + StrobeClocks;

    typedef enum logic [1:0] {
        SETTLE,
        SEARCH,
        EQUALIZE,
        HOLD
    } phase_t;

    phase_t     phase;
    logic [7:0] count;
    logic [2:0] bit_index;
    logic       phase_end;
    logic [5:0] decided;

    // Decode the last clock of each phase
    always_comb begin
        case (phase)
            SETTLE:   phase_end = count == 8'(SettleClocks - 1);
            SEARCH:   phase_end = count == 8'(BitClocks - 1);
            EQUALIZE: phase_end = count == 8'(EqualizeClocks - 1);
            default:  phase_end = 1'b0;
        endcase
    end

    // Keep or clear the bit under test and set the next one
    always_comb begin
        decided = code;
        decided[bit_index] = ~comp;
        if (bit_index != 3'd0)
            decided[bit_index - 3'd1] = 1'b1;
    end

    // Step the sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= SETTLE;
            count     <= 8'd0;
            bit_index <= 3'd5;
            trim_en   <= 1'b1;
            eq        <= 1'b1;
            strobe    <= 1'b0;
            code      <= 6'b100000;
            done      <= 1'b0;
        end else begin
            if (phase != HOLD)
                count <= phase_end ? 8'd0 : count + 8'd1;

            case (phase)
                SETTLE:
                    if (phase_end) begin
                        if (bypass) begin
                            phase   <= HOLD;
                            trim_en <= 1'b0;
                            eq      <= 1'b0;
                            done    <= 1'b1;
                        end else begin
                            phase <= SEARCH;
                        end
                    end

                SEARCH: begin
                    if (count == 8'(EqualizeClocks - 1))
                        eq <= 1'b0;
                    if (count == 8'(EqualizeClocks + IntegrateClocks - 1))
                        strobe <= 1'b1;

                    // Decide at the edge that ends the strobe, so the comparator and its level shift have settled
                    if (phase_end) begin
                        strobe <= 1'b0;
                        eq     <= 1'b1;
                        code   <= decided;
                        if (bit_index == 3'd0)
                            phase <= EQUALIZE;
                        else
                            bit_index <= bit_index - 3'd1;
                    end
                end

                EQUALIZE:
                    if (phase_end) begin
                        phase   <= HOLD;
                        trim_en <= 1'b0;
                        eq      <= 1'b0;
                        done    <= 1'b1;
                    end

                default: ;
            endcase
        end
    end

endmodule
