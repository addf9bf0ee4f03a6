// SPI register port
module ourquad_spi (
  input  logic        sclk,
  input  logic        cs_n,
  input  logic        mosi,
  input  logic        rst_n,
  output logic        miso,
  output logic        ctrl_enable,
  output logic [6:2]  ctrl_flags,
  output logic [6:0]  band_forced,
  output logic [39:0] trims_forced,
  output logic [7:0]  limit_duty,
  output logic [7:0]  limit_quad,
  output logic        write_toggle,
  output logic        restart_toggle,
  input  logic [7:0]  status,
  input  logic [6:0]  band_in_use,
  input  logic [39:0] trims_in_use,
  input  logic [31:0] duty_readings,
  input  logic [31:0] quad_readings
);

  localparam logic [6:0] CTRL = 7'h00, STATUS = 7'h01, BAND = 7'h02, TRIM_FIRST = 7'h03, TRIM_LAST = 7'h0A,
                         MON_FIRST = 7'h0B, MON_LAST = 7'h12, LIMIT_DUTY = 7'h13, LIMIT_QUAD = 7'h14;

  logic fresh;
  logic [4:0] bit_count, bit_count_next;
  logic [14:0] shift_in;
  logic [13:0] shift_in_next;
  logic [7:0] shift_out, read_data;
  logic [6:0] address, write_address;
  logic [7:0] write_data;
  logic frame_end;

  // Mark the frame fresh while cs_n is high, until the first falling edge
  // It has no reset because reset clears the frame flops, so either value starts the next frame the same way.
  always_ff @(negedge sclk or posedge cs_n)
    if (cs_n) fresh <= 1'b1;
    else fresh <= 1'b0;

  // Start a fresh frame from an empty count
  assign bit_count_next = fresh ? 5'd0 : bit_count;
  assign shift_in_next = fresh ? 14'd0 : shift_in[13:0];

  // Shift in on the rising edge
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) begin
      bit_count <= '0;
      shift_in <= '0;
    end else begin
      shift_in <= {shift_in_next, mosi};
      if (bit_count_next != 5'd16) bit_count <= bit_count_next + 1'b1;
    end

  // Write on the sixteenth rising edge
  assign frame_end = bit_count_next == 5'd15 && !shift_in[14];
  assign write_address = shift_in[13:7];
  assign write_data = {shift_in[6:0], mosi};

  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) begin
      ctrl_enable <= 1'b1;
      ctrl_flags <= 5'b11100;
      band_forced <= 7'h0F;
      trims_forced <= {8{5'd16}};
      limit_duty <= 8'd26;
      limit_quad <= 8'd32;
      write_toggle <= 1'b0;
      restart_toggle <= 1'b0;
    end else if (frame_end) begin
      write_toggle <= !write_toggle;
      case (write_address)
        CTRL: begin
          ctrl_enable <= write_data[0];
          ctrl_flags <= write_data[6:2];
          if (write_data[1]) restart_toggle <= !restart_toggle;
        end
        BAND:       band_forced <= write_data[6:0];
        LIMIT_DUTY: limit_duty <= write_data;
        LIMIT_QUAD: limit_quad <= write_data;
        default:
          if (write_address >= TRIM_FIRST && write_address <= TRIM_LAST)
            trims_forced[5*(write_address - TRIM_FIRST) +: 5] <= write_data[4:0];
      endcase
    end

  // Select the read data once the address is in
  assign address = shift_in[6:0];

  always_comb begin
    read_data = 8'h00;
    case (address)
      CTRL:       read_data = {1'b0, ctrl_flags, 1'b0, ctrl_enable};
      STATUS:     read_data = status;
      BAND:       read_data = {1'b0, band_in_use};
      LIMIT_DUTY: read_data = limit_duty;
      LIMIT_QUAD: read_data = limit_quad;
      default:
        if (address >= TRIM_FIRST && address <= TRIM_LAST)
          read_data = {3'b000, trims_in_use[5*(address - TRIM_FIRST) +: 5]};
        else if (address >= MON_FIRST && address < MON_FIRST + 7'd4)
          read_data = duty_readings[8*(address - MON_FIRST) +: 8];
        else if (address > MON_FIRST + 7'd3 && address <= MON_LAST)
          read_data = quad_readings[8*(address - MON_FIRST - 7'd4) +: 8];
    endcase
  end

  // Shift out on the falling edge, the first data bit after the eighth rising edge
  always_ff @(negedge sclk or negedge rst_n)
    if (!rst_n) shift_out <= '0;
    else if (fresh) shift_out <= '0;
    else if (bit_count == 5'd8) shift_out <= shift_in[7] ? read_data : 8'h00;
    else shift_out <= {shift_out[6:0], 1'b0};

  // Hold miso low from cs_n rising until the next frame clears shift_out
  assign miso = shift_out[7] && !fresh;

endmodule
