// Register crossing into the clk_ring domain
module ourquad_regsync (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cs_n,
  input  logic        write_toggle,
  input  logic        restart_toggle,
  input  logic [6:2]  ctrl,
  input  logic [6:0]  band_forced,
  input  logic [39:0] trims_forced,
  input  logic [7:0]  limit_duty,
  input  logic [7:0]  limit_quad,
  input  logic [6:0]  status,
  input  logic [6:0]  band_in_use,
  input  logic [39:0] trims_in_use,
  input  logic [31:0] duty_readings,
  input  logic [31:0] quad_readings,
  output logic [6:2]  ctrl_ring,
  output logic [6:0]  band_forced_ring,
  output logic [39:0] trims_forced_ring,
  output logic [7:0]  limit_duty_ring,
  output logic [7:0]  limit_quad_ring,
  output logic        restart,
  output logic [6:0]  status_held,
  output logic [6:0]  band_held,
  output logic [39:0] trims_held,
  output logic [31:0] duty_held,
  output logic [31:0] quad_held
);

  logic write_sync, restart_sync, cs_sync;
  logic write_seen, restart_seen, loaded, capture;

  ourquad_sync u_write_sync (.clk, .rst_n, .d(write_toggle), .q(write_sync));
  ourquad_sync u_restart_sync (.clk, .rst_n, .d(restart_toggle), .q(restart_sync));
  ourquad_sync #(.RESET(1'b1)) u_cs_sync (.clk, .rst_n, .d(cs_n), .q(cs_sync));

  // Take the written registers once the write toggle has crossed, and once after reset
  assign capture = !loaded || write_sync != write_seen;
  assign restart = restart_sync != restart_seen;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      write_seen <= 1'b0;
      restart_seen <= 1'b0;
      loaded <= 1'b0;
      ctrl_ring <= 5'b11100;
      band_forced_ring <= 7'h0F;
      trims_forced_ring <= {8{5'd16}};
      limit_duty_ring <= 8'd26;
      limit_quad_ring <= 8'd32;
    end else begin
      write_seen <= write_sync;
      restart_seen <= restart_sync;
      loaded <= 1'b1;
      if (capture) begin
        ctrl_ring <= ctrl;
        band_forced_ring <= band_forced;
        trims_forced_ring <= trims_forced;
        limit_duty_ring <= limit_duty;
        limit_quad_ring <= limit_quad;
      end
    end

  // Hold the readable values still while a frame is in progress
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      status_held <= 7'h40;
      band_held <= 7'h0F;
      trims_held <= {8{5'd16}};
      duty_held <= '0;
      quad_held <= '0;
    end else if (cs_sync) begin
      status_held <= status;
      band_held <= band_in_use;
      trims_held <= trims_in_use;
      duty_held <= duty_readings;
      quad_held <= quad_readings;
    end

endmodule
