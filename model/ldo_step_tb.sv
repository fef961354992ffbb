// Load step of the model as the transistor load-step bench runs it, written out for the agreement figure.
`timescale 1ns / 1ps

module ldo_step_tb;

  real vin, vref, iload, vout;
  real vdd;
  string out;
  int fd;

  ldo dut (.vin(vin), .vref(vref), .iload(iload), .sel(4'b0000), .vout(vout));

  // LOAD
  // 0.1 to 5 mA at 2 us and back at 7 us, 100 ns edges, as in the load-step deck
  function automatic real load_at(input real t_ns);
    if (t_ns < 2000) return 100e-6;
    if (t_ns < 2100) return 100e-6 + 4.9e-3 * (t_ns - 2000) / 100;
    if (t_ns < 7000) return 5e-3;
    if (t_ns < 7100) return 5e-3 - 4.9e-3 * (t_ns - 7000) / 100;
    return 100e-6;
  endfunction

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "ldo_step_tb: +vdd= is not given");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "ldo_step_tb: +out= is not given");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "ldo_step_tb: cannot write %0s", out);
    $fwrite(fd, "time vout\n");
    vin = vdd;
    vref = 0.6;
    iload = 100e-6;
    repeat (12000) begin
      #1;
      iload = load_at($realtime);
      $fwrite(fd, "%.6e %.9e\n", $realtime * 1e-9, vout);
    end
    $fclose(fd);
    $finish;
  end

endmodule
