// Drives the regulator model from a piecewise-linear table and writes its nodes every nanosecond.
`timescale 1ns / 1ps

module ldo_drive_tb;

  localparam int ROWS = 64;

  real vin, vref, iload, vout;
  real table_time[ROWS], table_vin[ROWS], table_vref[ROWS], table_load[ROWS];
  int  rows;
  int  stop_ns;
  int  select;  // +sel=, the four tap selects as one number, sel21 the lowest bit
  logic [24:21] sel;
  string drive, out;

  ldo dut (.vin(vin), .vref(vref), .iload(iload), .sel(sel), .vout(vout));

  // DRIVE TABLE
  task automatic read_drive(input string path);
    int fd, fields, number;
    string line;
    real t, supply, reference, load;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ldo_drive_tb: cannot open %0s", path);
    rows = 0;
    number = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      number += 1;
      if (line.len() > 1) begin
        fields = $sscanf(line, "%g %g %g %g", t, supply, reference, load);
        if (fields != 4) $fatal(1, "ldo_drive_tb: %0s line %0d is not four numbers", path, number);
        if (rows == ROWS) $fatal(1, "ldo_drive_tb: %0s has over %0d rows", path, ROWS);
        if (rows > 0 && !(t > table_time[rows-1]))
          $fatal(1, "ldo_drive_tb: %0s line %0d goes back in time", path, number);
        table_time[rows] = t;
        table_vin[rows] = supply;
        table_vref[rows] = reference;
        table_load[rows] = load;
        rows += 1;
      end
    end
    $fclose(fd);
    if (rows < 1) $fatal(1, "ldo_drive_tb: %0s holds no rows", path);
  endtask

  // Inputs between the table's rows are interpolated, and held beyond its ends.
  task automatic apply(input real t);
    int k;
    real fraction;
    if (t <= table_time[0]) begin
      vin = table_vin[0]; vref = table_vref[0]; iload = table_load[0];
      return;
    end
    k = 0;
    while (k < rows - 1 && t >= table_time[k+1]) k += 1;
    if (k == rows - 1) begin
      vin = table_vin[k]; vref = table_vref[k]; iload = table_load[k];
      return;
    end
    fraction = (t - table_time[k]) / (table_time[k+1] - table_time[k]);
    vin = table_vin[k] + (table_vin[k+1] - table_vin[k]) * fraction;
    vref = table_vref[k] + (table_vref[k+1] - table_vref[k]) * fraction;
    iload = table_load[k] + (table_load[k+1] - table_load[k]) * fraction;
  endtask

  // RUN
  // Inputs change half a model step away from the model's own steps, so that no two processes act at
  // the same instant and the order of events cannot change a result. Each row carries the time of the
  // model step just taken.
  initial begin
    int fd, step;
    if (!$value$plusargs("drive=%s", drive)) $fatal(1, "ldo_drive_tb: +drive= is not given");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "ldo_drive_tb: +out= is not given");
    if (!$value$plusargs("stop_ns=%d", stop_ns)) $fatal(1, "ldo_drive_tb: +stop_ns= is not given");
    if (!$value$plusargs("sel=%d", select)) select = 0;
    sel = select[3:0];
    read_drive(drive);
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "ldo_drive_tb: cannot write %0s", out);
    $fwrite(fd, "time vin vout gate n2 n1 fb vrs\n");
    apply(0.0);
    #0.05;
    for (step = 0; step <= 10 * stop_ns; step++) begin
      apply($realtime);
      if (step > 0 && step % 10 == 0)
        $fwrite(fd, "%.6e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n", ($realtime - 0.05) * 1e-9, vin, vout, dut.gate,
                dut.n2, dut.n1, dut.fb, dut.vrs);
      #0.1;
    end
    $fclose(fd);
    $finish;
  end

endmodule
