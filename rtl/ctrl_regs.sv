module ctrl_regs (
    input  logic       clock,
    input  logic       reset_n,

    input  logic       write,
    input  logic [1:0] address,
    input  logic [7:0] write_data,
    output logic [7:0] read_data,

    input  logic       locked,
    input  logic       cal_fail,
    input  logic       lock_lost,
    input  logic [3:0] band,

    output logic       enable,
    output logic       bypass,
    output logic       power_down,
    output logic       manual_band,
    output logic [3:0] manual_code,
    output logic [4:0] half_ratio,
    output logic       restart,
    output logic       rewrite
);

    localparam logic [1:0] CTRL = 2'd0;
    localparam logic [1:0] DIV = 2'd1;
    localparam logic [1:0] BAND = 2'd2;
    localparam logic [1:0] STATUS = 2'd3;

    logic lost_lock;
    logic bad_write;
    logic ratio_ok;

    assign ratio_ok = write_data[7:0] >= 8'd16 && write_data[7:0] <= 8'd32 && !write_data[0];

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            enable <= 1'b1;
            bypass <= 1'b0;
            power_down <= 1'b0;
            manual_band <= 1'b0;
            manual_code <= 4'd0;
            half_ratio <= 5'd16;
            restart <= 1'b0;
            rewrite <= 1'b0;
            lost_lock <= 1'b0;
            bad_write <= 1'b0;
        end else begin
            restart <= write && address == CTRL && write_data[4];
            rewrite <= write && (address == BAND || (address == DIV && ratio_ok)
                                 || (address == CTRL && write_data[3] != manual_band));

            if (write)
                case (address)
                    CTRL: {manual_band, power_down, bypass, enable} <= write_data[3:0];
                    DIV:
                        if (ratio_ok)
                            half_ratio <= write_data[5:1];
                    BAND: manual_code <= write_data[3:0];
                    default: ;
                endcase

            // sticky flags, cleared by writing one to their bit
            if (lock_lost)
                lost_lock <= 1'b1;
            else if (write && address == STATUS && write_data[1])
                lost_lock <= 1'b0;

            if (write && address == DIV && !ratio_ok)
                bad_write <= 1'b1;
            else if (write && address == STATUS && write_data[3])
                bad_write <= 1'b0;
        end

    always_comb
        case (address)
            CTRL: read_data = {4'd0, manual_band, power_down, bypass, enable};
            DIV: read_data = {2'd0, half_ratio, 1'b0};
            BAND: read_data = {4'd0, manual_code};
            default: read_data = {band, bad_write, cal_fail, lost_lock, locked};
        endcase

endmodule
