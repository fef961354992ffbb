// Drives the regulator model's supply along a piecewise-linear table and writes its soft-start reference every 10 ns.
`timescale 1ns / 1ps

module ldo_supply_tb;

  localparam int ROWS = 32;

  real vin, vref, iload, vout;
  real table_time[ROWS], table_vin[ROWS];
  int  rows;
  int  stop_ns;
  string supply, out;

  ldo dut (.vin(vin), .vref(vref), .iload(iload), .vout(vout));

  // SUPPLY TABLE
  task automatic read_supply(input string path);
    int fd, fields, number;
    string line;
    real t, level;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ldo_supply_tb: cannot open %0s", path);
    rows = 0;
    number = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      number += 1;
      if (line.len() > 1) begin
        fields = $sscanf(line, "%g %g", t, level);
        if (fields != 2) $fatal(1, "ldo_supply_tb: %0s line %0d is not two numbers", path, number);
        if (rows == ROWS) $fatal(1, "ldo_supply_tb: %0s has over %0d rows", path, ROWS);
        if (rows > 0 && !(t > table_time[rows-1]))
          $fatal(1, "ldo_supply_tb: %0s line %0d goes back in time", path, number);
        table_time[rows] = t;
        table_vin[rows] = level;
        rows += 1;
      end
    end
    $fclose(fd);
    if (rows < 1) $fatal(1, "ldo_supply_tb: %0s holds no rows", path);
  endtask

  // Between rows the supply is interpolated, and beyond the ends held.
  function automatic real supply_at(input real t);
    int k;
    if (t <= table_time[0]) return table_vin[0];
    k = 0;
    while (k < rows - 1 && t >= table_time[k+1]) k += 1;
    if (k == rows - 1) return table_vin[k];
    return table_vin[k] + (table_vin[k+1] - table_vin[k]) * (t - table_time[k]) / (table_time[k+1] - table_time[k]);
  endfunction

  // RUN
  // The supply changes half a model step off the model's own steps, as in ldo_drive_tb.
  initial begin
    int fd, step;
    if (!$value$plusargs("supply=%s", supply)) $fatal(1, "ldo_supply_tb: +supply= is not given");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "ldo_supply_tb: +out= is not given");
    if (!$value$plusargs("stop_ns=%d", stop_ns)) $fatal(1, "ldo_supply_tb: +stop_ns= is not given");
    read_supply(supply);
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "ldo_supply_tb: cannot write %0s", out);
    $fwrite(fd, "time vin vrs vout\n");
    vref = 0.6;
    iload = 100e-6;
    vin = supply_at(0.0);
    #0.05;
    for (step = 0; step <= 10 * stop_ns; step++) begin
      vin = supply_at($realtime);
      if (step > 0 && step % 100 == 0)
        $fwrite(fd, "%.6e %.9e %.9e %.9e\n", ($realtime - 0.05) * 1e-9, vin, dut.vrs, vout);
      #0.1;
    end
    $fclose(fd);
    $finish;
  end

endmodule
