// Forwarded clock source
`timescale 1ps / 1fs

module forwarded_clock (
  input  real  forwarded_hz,   // set frequency
  input  real  drift_per_us,   // fractional glide rate towards it, 0 steps at once
  input  logic stop,
  output logic ckp,
  output logic ckn
);

  real frequency_hz;
  real half_period_s;
  real limit_hz;

  initial begin
    ckp = 1'b0;
    ckn = 1'b1;
    frequency_hz = 0.0;
  end

  always begin
    if (stop || forwarded_hz <= 0.0) begin
      @(stop or forwarded_hz);
    end else begin
      // Glide towards the set frequency
      if (frequency_hz <= 0.0 || drift_per_us <= 0.0) begin
        frequency_hz = forwarded_hz;
      end else begin
        half_period_s = 0.5 / frequency_hz;
        limit_hz = frequency_hz * drift_per_us * 1.0e6 * half_period_s;
        if (forwarded_hz > frequency_hz + limit_hz) frequency_hz = frequency_hz + limit_hz;
        else if (forwarded_hz < frequency_hz - limit_hz) frequency_hz = frequency_hz - limit_hz;
        else frequency_hz = forwarded_hz;
      end

      #(0.5e12 / frequency_hz);
      ckp = ~ckp;
      ckn = ~ckn;
    end
  end

endmodule
