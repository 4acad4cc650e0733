// Delay tables of the deskew channel at one corner, read from a file that
// model/tables.tcl writes from block runs at that corner

localparam int CODES       = 32;
localparam int DRIVER_ROWS = 32;

real  table_vdd;
real  table_temp;
real  input_ps;
real  coarse_ps [CODES];
real  fine_ps [CODES];
real  replica_ps;
real  ctrl_ps;
real  offset_ps;
real  resolve_ps;
real  driver_cnet_pf [DRIVER_ROWS];
real  driver_drop_v [DRIVER_ROWS];
real  driver_near_ps [DRIVER_ROWS];
real  driver_far_ps [DRIVER_ROWS];
int   driver_rows;
bit   tables_loaded = 1'b0;
bit   temperature_tables = 1'b0;
bit   temperature_reported = 1'b0;

// Every key must appear exactly once and every row must parse, or the
// simulation stops, because a half-read table gives plausible wrong delays.
task automatic load_tables(input string path);
  int     file;
  int     count;
  string  key;
  string  rest;
  real    value;
  string  required [10];
  int     seen [10];

  required[0] = "corner";
  required[1] = "vdd";
  required[2] = "temp";
  required[3] = "input_ps";
  required[4] = "coarse_ps";
  required[5] = "fine_ps";
  required[6] = "replica_ps";
  required[7] = "ctrl_ps";
  required[8] = "offset_ps";
  required[9] = "resolve_ps";
  foreach (seen[index])
    seen[index] = 0;

  file = $fopen(path, "r");
  if (file == 0)
    $fatal(1, "deskew model: cannot open tables %s", path);

  temperature_tables = 1'b0;
  driver_rows = 0;
  while (!$feof(file)) begin
    count = $fscanf(file, " %s", key);
    if (count != 1)
      break;
    if (key.substr(0, 0) == "#") begin
      void'($fgets(rest, file));
      continue;
    end

    if (key == "coarse_ps" || key == "fine_ps") begin
      for (int code = 0; code < CODES; code++) begin
        if ($fscanf(file, " %f", value) != 1)
          $fatal(1, "deskew model: %s holds fewer than %0d values in %s", key, CODES, path);
        if (key == "coarse_ps")
          coarse_ps[code] = value;
        else
          fine_ps[code] = value;
      end
    end else if (key == "driver") begin
      if (driver_rows == DRIVER_ROWS)
        $fatal(1, "deskew model: more than %0d driver rows in %s", DRIVER_ROWS, path);
      if ($fscanf(file, " %f %f %f %f", driver_cnet_pf[driver_rows], driver_drop_v[driver_rows],
                  driver_near_ps[driver_rows], driver_far_ps[driver_rows]) != 4)
        $fatal(1, "deskew model: a driver row does not hold four numbers in %s", path);
      driver_rows++;
    end else if (key == "corner") begin
      void'($fgets(rest, file));
    end else begin
      if ($fscanf(file, " %f", value) != 1)
        $fatal(1, "deskew model: %s has no number in %s", key, path);
      if (key == "vdd")             table_vdd = value;
      else if (key == "temp")       table_temp = value;
      else if (key == "input_ps")   input_ps = value;
      else if (key == "replica_ps") replica_ps = value;
      else if (key == "ctrl_ps")    ctrl_ps = value;
      else if (key == "offset_ps")  offset_ps = value;
      else if (key == "resolve_ps") resolve_ps = value;
      else                          $fatal(1, "deskew model: unknown key %s in %s", key, path);
    end
    foreach (required[index])
      if (required[index] == key)
        seen[index]++;
  end
  $fclose(file);

  foreach (required[index])
    if (seen[index] != 1)
      $fatal(1, "deskew model: %s given %0d times in %s, once is needed", required[index], seen[index], path);
  build_driver_grid(path);
  clear_driver_cache();
  tables_loaded = 1'b1;
endtask

// Driver and net delay, bilinear over the rows' load and supply drop
// The rows must form a grid of loads by drops. Loads and drops outside the
// grid are held at its edge, and the model says so once.
real load_grid [DRIVER_ROWS];
real drop_grid [DRIVER_ROWS];
int  load_count;
int  drop_count;
bit  outside_reported = 1'b0;

function automatic void add_grid_value(input real value, input bit is_load);
  int  count;
  bit  found;
  real swap;

  count = is_load ? load_count : drop_count;
  found = 1'b0;
  for (int index = 0; index < count; index++)
    if ((is_load ? load_grid[index] : drop_grid[index]) == value)
      found = 1'b1;
  if (found)
    return;

  if (is_load) begin
    load_grid[count] = value;
    for (int index = count; index > 0 && load_grid[index] < load_grid[index - 1]; index--) begin
      swap = load_grid[index];
      load_grid[index] = load_grid[index - 1];
      load_grid[index - 1] = swap;
    end
    load_count++;
  end else begin
    drop_grid[count] = value;
    for (int index = count; index > 0 && drop_grid[index] < drop_grid[index - 1]; index--) begin
      swap = drop_grid[index];
      drop_grid[index] = drop_grid[index - 1];
      drop_grid[index - 1] = swap;
    end
    drop_count++;
  end
endfunction

task automatic build_driver_grid(input string path);
  real unused;

  load_count = 0;
  drop_count = 0;
  for (int row = 0; row < driver_rows; row++) begin
    add_grid_value(driver_cnet_pf[row], 1'b1);
    add_grid_value(driver_drop_v[row], 1'b0);
  end
  if (load_count < 2 || drop_count < 2 || load_count * drop_count != driver_rows)
    $fatal(1, "deskew model: the driver rows of %s are no full grid of loads by drops", path);
  for (int load = 0; load < load_count; load++)
    for (int drop = 0; drop < drop_count; drop++)
      unused = driver_row(load_grid[load], drop_grid[drop], 1'b0);
endtask

function automatic real driver_row(input real cnet_pf, input real drop_v, input bit far_end);
  for (int row = 0; row < driver_rows; row++)
    if (driver_cnet_pf[row] == cnet_pf && driver_drop_v[row] == drop_v)
      return far_end ? driver_far_ps[row] : driver_near_ps[row];
  $fatal(1, "deskew model: no driver row at %.3f pF and %.3f V", cnet_pf, drop_v);
  return 0.0;
endfunction

// The last delay of each end is kept, because the interpolation is most of
// a cycle's work in Icarus and the load and drop seldom change.
bit  driver_cached [2];
real cached_cnet_pf [2];
real cached_drop_v [2];
real cached_ps [2];

function automatic void clear_driver_cache;
  driver_cached[0] = 1'b0;
  driver_cached[1] = 1'b0;
endfunction

function automatic real driver_delay(input real cnet_pf, input real drop_v, input bit far_end);
  real load, drop;
  int  load_index, drop_index;
  real load_share, drop_share;
  real low_drop, high_drop;

  if (driver_cached[far_end] && cached_cnet_pf[far_end] == cnet_pf && cached_drop_v[far_end] == drop_v)
    return cached_ps[far_end];

  load = cnet_pf;
  drop = drop_v;
  if (load < load_grid[0] || load > load_grid[load_count - 1]
      || drop < drop_grid[0] - 1e-6 || drop > drop_grid[drop_count - 1] + 1e-6) begin
    if (!outside_reported)
      $display("deskew model: tile net %.2f pF with a %.3f V drop is outside the tables, held at their edge",
               cnet_pf, drop_v);
    outside_reported = 1'b1;
  end
  if (load < load_grid[0]) load = load_grid[0];
  if (load > load_grid[load_count - 1]) load = load_grid[load_count - 1];
  if (drop < drop_grid[0]) drop = drop_grid[0];
  if (drop > drop_grid[drop_count - 1]) drop = drop_grid[drop_count - 1];

  load_index = 0;
  while (load_index < load_count - 2 && load > load_grid[load_index + 1])
    load_index++;
  drop_index = 0;
  while (drop_index < drop_count - 2 && drop > drop_grid[drop_index + 1])
    drop_index++;
  load_share = (load - load_grid[load_index]) / (load_grid[load_index + 1] - load_grid[load_index]);
  drop_share = (drop - drop_grid[drop_index]) / (drop_grid[drop_index + 1] - drop_grid[drop_index]);

  low_drop = (1.0 - load_share) * driver_row(load_grid[load_index], drop_grid[drop_index], far_end)
           + load_share * driver_row(load_grid[load_index + 1], drop_grid[drop_index], far_end);
  high_drop = (1.0 - load_share) * driver_row(load_grid[load_index], drop_grid[drop_index + 1], far_end)
            + load_share * driver_row(load_grid[load_index + 1], drop_grid[drop_index + 1], far_end);
  driver_cached[far_end] = 1'b1;
  cached_cnet_pf[far_end] = cnet_pf;
  cached_drop_v[far_end] = drop_v;
  cached_ps[far_end] = (1.0 - drop_share) * low_drop + drop_share * high_drop;
  return cached_ps[far_end];
endfunction

// Tables at two temperatures
// load_temperature_tables keeps both files, and set_temperature then puts
// every delay at its linear mix between them. A later load_tables drops the
// pair. Temperatures outside the pair are held at its edge, and the model
// says so once.
real pair_temp [2];
real pair_input_ps [2];
real pair_coarse_ps [2][CODES];
real pair_fine_ps [2][CODES];
real pair_replica_ps [2];
real pair_ctrl_ps [2];
real pair_offset_ps [2];
real pair_resolve_ps [2];
real pair_near_ps [2][DRIVER_ROWS];
real pair_far_ps [2][DRIVER_ROWS];

task automatic keep_pair_side(input int side);
  pair_temp[side] = table_temp;
  pair_input_ps[side] = input_ps;
  for (int code = 0; code < CODES; code++) begin
    pair_coarse_ps[side][code] = coarse_ps[code];
    pair_fine_ps[side][code] = fine_ps[code];
  end
  pair_replica_ps[side] = replica_ps;
  pair_ctrl_ps[side] = ctrl_ps;
  pair_offset_ps[side] = offset_ps;
  pair_resolve_ps[side] = resolve_ps;
  for (int row = 0; row < driver_rows; row++) begin
    pair_near_ps[side][row] = driver_near_ps[row];
    pair_far_ps[side][row] = driver_far_ps[row];
  end
endtask

// The hot file is read first, so its supply and driver grid are checked
// against the cold file's as that one is read.
task automatic load_temperature_tables(input string cold_path, input string hot_path);
  real hot_vdd;
  int  hot_rows;
  real hot_cnet_pf [DRIVER_ROWS];
  real hot_drop_v [DRIVER_ROWS];

  load_tables(hot_path);
  keep_pair_side(1);
  hot_vdd = table_vdd;
  hot_rows = driver_rows;
  for (int row = 0; row < driver_rows; row++) begin
    hot_cnet_pf[row] = driver_cnet_pf[row];
    hot_drop_v[row] = driver_drop_v[row];
  end

  load_tables(cold_path);
  keep_pair_side(0);
  if (pair_temp[1] < pair_temp[0] + 1.0)
    $fatal(1, "deskew model: %s at %.1f C must be colder than %s at %.1f C", cold_path, pair_temp[0],
           hot_path, pair_temp[1]);
  if (table_vdd != hot_vdd)
    $fatal(1, "deskew model: %s and %s are for different supplies", cold_path, hot_path);
  if (driver_rows != hot_rows)
    $fatal(1, "deskew model: %s and %s hold different driver rows", cold_path, hot_path);
  for (int row = 0; row < driver_rows; row++)
    if (driver_cnet_pf[row] != hot_cnet_pf[row] || driver_drop_v[row] != hot_drop_v[row])
      $fatal(1, "deskew model: %s and %s hold different driver rows", cold_path, hot_path);

  temperature_tables = 1'b1;
  set_temperature(pair_temp[0]);
endtask

function automatic real mix(input real cold, input real hot, input real share);
  return cold + share * (hot - cold);
endfunction

function automatic void set_temperature(input real celsius);
  real clamped;
  real share;

  if (!temperature_tables)
    $fatal(1, "deskew model: set_temperature needs tables at two temperatures");
  clamped = celsius;
  if (clamped < pair_temp[0] || clamped > pair_temp[1]) begin
    if (!temperature_reported)
      $display("deskew model: %.1f C is outside the tables' %.1f to %.1f C, held at their edge",
               celsius, pair_temp[0], pair_temp[1]);
    temperature_reported = 1'b1;
    clamped = clamped < pair_temp[0] ? pair_temp[0] : pair_temp[1];
  end
  share = (clamped - pair_temp[0]) / (pair_temp[1] - pair_temp[0]);

  table_temp = clamped;
  input_ps = mix(pair_input_ps[0], pair_input_ps[1], share);
  for (int code = 0; code < CODES; code++) begin
    coarse_ps[code] = mix(pair_coarse_ps[0][code], pair_coarse_ps[1][code], share);
    fine_ps[code] = mix(pair_fine_ps[0][code], pair_fine_ps[1][code], share);
  end
  replica_ps = mix(pair_replica_ps[0], pair_replica_ps[1], share);
  ctrl_ps = mix(pair_ctrl_ps[0], pair_ctrl_ps[1], share);
  offset_ps = mix(pair_offset_ps[0], pair_offset_ps[1], share);
  resolve_ps = mix(pair_resolve_ps[0], pair_resolve_ps[1], share);
  for (int row = 0; row < driver_rows; row++) begin
    driver_near_ps[row] = mix(pair_near_ps[0][row], pair_near_ps[1][row], share);
    driver_far_ps[row] = mix(pair_far_ps[0][row], pair_far_ps[1][row], share);
  end
  clear_driver_cache();
endfunction
