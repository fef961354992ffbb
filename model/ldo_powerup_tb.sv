// Power-up of the model as the transistor power-up bench runs it, written out for the agreement figures.
`timescale 1ns / 1ps

module ldo_powerup_tb;

  localparam int RAMP_NS = 10000;   // supply from 0 to vdd
  localparam int STOP_NS = 60000;
  localparam real LOAD_OHMS = 1.2e3;

  real vin, vref, iload, vout;
  real vdd;
  string out;
  int fd;

  ldo dut (.vin(vin), .vref(vref), .iload(iload), .sel(4'b0000), .vout(vout));

  // The supply and the load act half a model step off the model's own steps, so that the order of
  // events cannot change a result. Each row carries the time of the model step just taken.
  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "ldo_powerup_tb: +vdd= is not given");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "ldo_powerup_tb: +out= is not given");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "ldo_powerup_tb: cannot write %0s", out);
    $fwrite(fd, "time vin vout\n");
    vin = 0.0;
    vref = 0.6;
    iload = 0.0;
    #0.05;
    for (int step = 1; step <= 10 * STOP_NS; step++) begin
      #0.1;
      vin = step < 10 * RAMP_NS ? vdd * step / (10.0 * RAMP_NS) : vdd;
      iload = vout / LOAD_OHMS;
      if (step % 10 == 0) $fwrite(fd, "%.6e %.9e %.9e\n", ($realtime - 0.05) * 1e-9, vin, vout);
    end
    $fclose(fd);
    $finish;
  end

endmodule
