// kontra-rail real-number model
`timescale 1ns / 1ps

module kontra_rail #(
    parameter real C_OUT = 1e-6,
    parameter real ESR = 0.3,
    parameter real STEP_NS = 5.0
) (
    input  real        vin,
    input  real        vref,
    input  logic       en,
    input  logic [3:0] trim,
    input  real        iload,
    output real        vout
);

  localparam int MAX_STAGE = 512;
  localparam int MAX_D2 = 128;
  localparam int MAX_HEADROOM = 64;

  // block figures, read from the characterisation
  real tau_d2;
  real r_dis;
  real stage_first;
  real stage_step;
  int  stage_points;
  real stage[MAX_STAGE];
  real d2_low;
  real d2_high;
  real beta[16];
  real r_div[16];
  real drive_d2_first;
  real drive_d2_step;
  int  drive_d2_points;
  real drive_headroom_step;
  int  drive_headroom_points;
  real drive[MAX_HEADROOM][MAX_D2];
  real current_cap[MAX_HEADROOM];

  // state
  real v_c;
  real v_d2;
  real i_c;
  real i_pass;
  bit  started;

  // read one named figure, passing over comment lines and stopping on anything else
  function automatic real read_figure(input int fd, input string expected);
    reg [8*32:1] name;
    // the rest of a comment line is read only to pass over it
    /* verilator lint_off UNUSEDSIGNAL */
    reg [8*256:1] rest;
    /* verilator lint_on UNUSEDSIGNAL */
    real value;
    int count;
    count = $fscanf(fd, "%s", name);
    while (count == 1 && $sformatf("%0s", name) == "#") begin
      void'($fgets(rest, fd));
      count = $fscanf(fd, "%s", name);
    end
    if (count == 1) count += $fscanf(fd, "%f\n", value);
    if (count != 2) $fatal(1, "model parameters: expected %0s, read %0d fields", expected, count);
    if ($sformatf("%0s", name) != expected) $fatal(1, "model parameters: expected %0s, read %0s", expected, name);
    return value;
  endfunction

  function automatic int read_count(input int fd, input string expected, input int most);
    real value;
    value = read_figure(fd, expected);
    if (value < 2 || value > most || value != $floor(value))
      $fatal(1, "model parameters: %0s = %g is not a count from 2 to %0d", expected, value, most);
    return int'(value);
  endfunction

  // load the parameter file named by +parameters=
  initial begin
    string path;
    int fd;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model parameters: no +parameters= file given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %0s", path);
    tau_d2 = read_figure(fd, "tau_d2");
    r_dis = read_figure(fd, "r_dis");
    stage_first = read_figure(fd, "stage_first");
    stage_step = read_figure(fd, "stage_step");
    stage_points = read_count(fd, "stage_points", MAX_STAGE);
    for (int point = 0; point < stage_points; point++) stage[point] = read_figure(fd, "stage");
    for (int code = 0; code < 16; code++) beta[code] = read_figure(fd, "beta");
    for (int code = 0; code < 16; code++) r_div[code] = read_figure(fd, "r_div");
    drive_d2_first = read_figure(fd, "drive_d2_first");
    drive_d2_step = read_figure(fd, "drive_d2_step");
    drive_d2_points = read_count(fd, "drive_d2_points", MAX_D2);
    drive_headroom_step = read_figure(fd, "drive_headroom_step");
    drive_headroom_points = read_count(fd, "drive_headroom_points", MAX_HEADROOM);
    for (int row = 0; row < drive_headroom_points; row++)
      for (int column = 0; column < drive_d2_points; column++) drive[row][column] = read_figure(fd, "drive");
    for (int row = 0; row < drive_headroom_points; row++) current_cap[row] = read_figure(fd, "current_cap");
    void'(read_figure(fd, "end"));
    $fclose(fd);
    d2_low = stage[0];
    d2_high = stage[0];
    for (int point = 1; point < stage_points; point++) begin
      if (stage[point] < d2_low) d2_low = stage[point];
      if (stage[point] > d2_high) d2_high = stage[point];
    end
    if (tau_d2 <= 0 || r_dis <= 0 || stage_step <= 0 || drive_d2_step <= 0 || drive_headroom_step <= 0 || d2_high <= d2_low)
      $fatal(1, "model parameters: a time constant, resistance, step or swing is not positive");
  end

  // code index 0 is code -8, index 8 is code 0; the pins are Gray(index) XOR 1100
  function automatic int code_index(input logic [3:0] pins);
    logic [3:0] gray;
    gray = pins ^ 4'b1100;
    return int'({gray[3], ^gray[3:2], ^gray[3:1], ^gray});
  endfunction

  // interpolate a table column between grid points, in log where both ends conduct
  function automatic real between(input real low, input real high, input real share);
    if (low > 1e-12 && high > 1e-12) return $exp($ln(low) + share * ($ln(high) - $ln(low)));
    return low + share * (high - low);
  endfunction

  // driver and pass device, pass current from the d2 level and the headroom
  function automatic real transfer(input real level, input real headroom);
    real column_at, row_at, share_column, share_row, lower, upper;
    int column, row;
    column_at = (level - drive_d2_first) / drive_d2_step;
    row_at = headroom / drive_headroom_step;
    if (column_at < 0) column_at = 0;
    if (column_at > drive_d2_points - 1) column_at = drive_d2_points - 1;
    if (row_at < 0) row_at = 0;
    if (row_at > drive_headroom_points - 1) row_at = drive_headroom_points - 1;
    column = int'($floor(column_at));
    row = int'($floor(row_at));
    if (column > drive_d2_points - 2) column = drive_d2_points - 2;
    if (row > drive_headroom_points - 2) row = drive_headroom_points - 2;
    share_column = column_at - column;
    share_row = row_at - row;
    lower = between(drive[row][column], drive[row][column+1], share_column);
    upper = between(drive[row+1][column], drive[row+1][column+1], share_column);
    return lower + share_row * (upper - lower);
  endfunction

  // current cap at the headroom
  function automatic real cap_at(input real headroom);
    real row_at;
    int row;
    row_at = headroom / drive_headroom_step;
    if (row_at < 0) row_at = 0;
    if (row_at > drive_headroom_points - 1) row_at = drive_headroom_points - 1;
    row = int'($floor(row_at));
    if (row > drive_headroom_points - 2) row = drive_headroom_points - 2;
    return current_cap[row] + (row_at - row) * (current_cap[row+1] - current_cap[row]);
  endfunction

  // first stage at rest, V_rep + A1 x near balance, saturating at the ends of its swing
  function automatic real first_stage(input real difference);
    real point_at;
    int point;
    point_at = (difference - stage_first) / stage_step;
    if (point_at <= 0) return stage[0];
    if (point_at >= stage_points - 1) return stage[stage_points-1];
    point = int'($floor(point_at));
    return stage[point] + (point_at - point) * (stage[point+1] - stage[point]);
  endfunction

  // d2 level that the output asks for through the divider
  function automatic real d2_target(input real output_level);
    return first_stage(vref - beta[code_index(trim)] * output_level);
  endfunction

  function automatic real pass_current(input real level, input real output_level);
    real headroom, drive_current, cap;
    headroom = vin - output_level;
    if (headroom <= 0) return 0.0;
    drive_current = transfer(level, headroom);
    cap = cap_at(headroom);
    return drive_current < cap ? drive_current : cap;
  endfunction

  // output node current, with the ESR and the divider solved together
  function automatic real node_current(input real supply, input real capacitor_level, input real resistance);
    return (supply - iload - capacitor_level / resistance) / (1.0 + ESR / resistance);
  endfunction

  // find the DC operating point by bisection on the output
  task automatic settle();
    real low, high, middle, level, current;
    if (!en) begin
      v_c = 0.0;
      v_d2 = d2_low;
      vout = 0.0;
      return;
    end
    low = 0.0;
    high = vin;
    for (int round = 0; round < 60; round++) begin
      middle = (low + high) / 2;
      level = d2_target(middle);
      current = pass_current(level, middle) - iload - middle / r_div[code_index(trim)];
      if (current > 0) low = middle;
      else high = middle;
    end
    v_c = (low + high) / 2;
    v_d2 = d2_target(v_c);
    vout = v_c;
  endtask

  // integrate in fixed steps
  always begin
    real dt, resistance;
    #(STEP_NS);
    dt = STEP_NS * 1e-9;
    resistance = en ? r_div[code_index(trim)] : 1.0 / (1.0 / r_div[code_index(trim)] + 1.0 / r_dis);
    if (!started) begin
      settle();
      started = 1;
    end

    // first stage and its d2 pole, held low while disabled
    if (en) v_d2 = v_d2 + (d2_target(vout) - v_d2) * (1.0 - $exp(-dt / tau_d2));
    else v_d2 = d2_low;

    // driver, pass device and the current cap
    i_pass = en ? pass_current(v_d2, vout) : 0.0;

    // output capacitor, ESR, divider and the discharge path
    i_c = node_current(i_pass, v_c, resistance);
    v_c = v_c + i_c * dt / C_OUT;
    vout = v_c + ESR * node_current(i_pass, v_c, resistance);
  end

  initial vout = 0.0;

endmodule
