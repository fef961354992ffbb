// Example testbench for the regulator model: power-up, then the 0.1 to 5 mA load step and back.
`timescale 1ns / 1ps

module ldo_example_tb;

  localparam real NOMINAL = 1.2;
  localparam real BAND_LOW = 1.164, BAND_HIGH = 1.236;  // 1.2 V +-3%
  localparam real STEP_LIMIT = 0.2;                      // undershoot and overshoot
  localparam real LIGHT = 100e-6, HEAVY = 5e-3;

  real vin, vref, iload, vout;
  real lowest, highest;

  // The parameter file is looked up from the directory the simulator runs in, so run from the
  // repository's top or give +ldo_params=FILE.
  ldo #(.PARAMS("model/ldo_params_tt.txt")) dut (.vin(vin), .vref(vref), .iload(iload), .sel(4'b0000), .vout(vout));

  // CHECKS
  task automatic hold(input int ns, input real low, input real high, input string what);
    repeat (ns) begin
      #1;
      if (vout < lowest) lowest = vout;
      if (vout > highest) highest = vout;
      if (vout < low || vout > high)
        $fatal(1, "ldo_example_tb: %0s, vout %.4f V at %.3f us is outside %.3f to %.3f V", what, vout,
               $realtime / 1000, low, high);
    end
  endtask

  task automatic step_load(input real from, input real to, input string what);
    lowest = vout;
    highest = vout;
    for (int i = 1; i <= 100; i++) begin
      iload = from + (to - from) * i / 100.0;
      hold(1, NOMINAL - STEP_LIMIT, NOMINAL + STEP_LIMIT, what);
    end
    hold(1900, NOMINAL - STEP_LIMIT, NOMINAL + STEP_LIMIT, what);
    hold(1000, BAND_LOW, BAND_HIGH, {what, ", 2 us after the edge"});
  endtask

  // STIMULUS
  initial begin
    real undershoot, overshoot, settled;

    vin = 0.0;
    vref = 0.6;
    iload = LIGHT;

    // The stimulus and the checks act half a nanosecond off the model's own steps, so that the
    // simulator's order of events cannot change the result.
    #0.5;

    // supply ramp, 10 us to 1.8 V, then 10 us for the soft-start to end and VOUT to settle
    for (int i = 1; i <= 10000; i++) begin
      #1;
      vin = 1.8 * i / 10000.0;
    end
    #10000;
    hold(1000, BAND_LOW, BAND_HIGH, "after power-up");

    settled = vout;
    step_load(LIGHT, HEAVY, "load step to 5 mA");
    undershoot = settled - lowest;

    settled = vout;
    step_load(HEAVY, LIGHT, "load step back to 0.1 mA");
    overshoot = highest - settled;

    $display("ldo_example_tb: PASS, vout %.4f V, undershoot %.1f mV, overshoot %.1f mV", vout, undershoot * 1e3,
             overshoot * 1e3);
    $finish;
  end

endmodule
