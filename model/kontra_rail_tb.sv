// kontra-rail model testbench
`timescale 1ns / 1ps

module kontra_rail_tb;

  real vin = 3.3;
  real vref = 1.2;
  logic en = 1'b1;
  logic [3:0] trim = 4'b0000;
  real iload = 0.0;
  real vout;
  real hold_load;
  logic [3:0] hold_code;
  logic [3:0] hold_pins;
  bit pins_given;
  string scenario;
  string output_path;
  int fd;

  kontra_rail dut (.vin(vin), .vref(vref), .en(en), .trim(trim), .iload(iload), .vout(vout));

  // pins of a code index, in the regulator's Gray code
  function automatic logic [3:0] pins_of(input logic [3:0] index);
    return (index ^ (index >> 1)) ^ 4'b1100;
  endfunction

  // load step from 0.1 mA to 10 mA at 100 us with a 1 us edge
  task automatic load_step();
    real now;
    iload = 0.1e-3;
    while ($realtime < 200e3) begin
      #5;
      now = $realtime * 1e-9;
      if (now < 100e-6) iload = 0.1e-3;
      else if (now < 101e-6) iload = 0.1e-3 + (now - 100e-6) / 1e-6 * 9.9e-3;
      else iload = 10e-3;
      $fwrite(fd, "%.9e %.9e\n", now, vout);
    end
  endtask

  // 1 mA at each code from -8 up, read at the end of a 25 us window
  task automatic trim_codes();
    iload = 1e-3;
    for (int index = 0; index < 16; index++) begin
      trim = pins_of(4'(index));
      #25000;
      $fwrite(fd, "%0d %.9e\n", index, vout);
    end
  endtask

  // a steady load and code for 50 us, or the pins given as they are
  task automatic hold(input real load, input logic [3:0] index);
    iload = load;
    trim = pins_given ? hold_pins : pins_of(index);
    while ($realtime < 50e3) begin
      #5;
      $fwrite(fd, "%.9e %.9e\n", $realtime * 1e-9, vout);
    end
  endtask

  // disable at 20 us, dropping the load with it
  task automatic shut_down(input real load);
    iload = load;
    while ($realtime < 200e3) begin
      #5;
      en = $realtime < 20e3;
      if (!en) iload = 0.0;
      $fwrite(fd, "%.9e %.9e\n", $realtime * 1e-9, vout);
    end
  endtask

  // enable at 10 us with no load
  task automatic startup();
    en = 1'b0;
    iload = 0.0;
    while ($realtime < 200e3) begin
      #5;
      en = $realtime >= 10e3;
      $fwrite(fd, "%.9e %.9e\n", $realtime * 1e-9, vout);
    end
  endtask

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario= given");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "no +output= file given");
    if ($value$plusargs("vin=%f", vin)) $display("vin = %g V", vin);
    if (!$value$plusargs("load=%f", hold_load)) hold_load = 1e-3;
    if (!$value$plusargs("code=%d", hold_code)) hold_code = 4'd8;
    pins_given = $value$plusargs("pins=%b", hold_pins) != 0;
    fd = $fopen(output_path, "w");
    if (fd == 0) $fatal(1, "cannot write %0s", output_path);
    if (scenario == "load_step") load_step();
    else if (scenario == "trim") trim_codes();
    else if (scenario == "startup") startup();
    else if (scenario == "hold") hold(hold_load, hold_code);
    else if (scenario == "disable") shut_down(hold_load);
    else $fatal(1, "unknown scenario %0s", scenario);
    $fclose(fd);
    $finish;
  end

endmodule
