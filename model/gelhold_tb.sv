// Testbench that reads a gelhold parameter file, runs one record through the model and writes the held samples.
module gelhold_tb;

  localparam int TABLE_POINTS = 256;
  localparam int MAXIMUM_TRACK_STEPS = 1000000;
  localparam real LARGEST_SEED = 9007199254740991.0;  // 2^53 - 1, held exactly by a real
  localparam int NAME_COUNT = 24;

  typedef string words_t[$];

  string names [NAME_COUNT] = '{
    "sample_rate_hz", "record_length", "tone_bin", "amplitude_v", "common_mode_v",
    "track_time_s", "track_steps", "cs_f", "source_ohm", "reset_ohm", "reset_cubic_v_per_a3", "ron_level_v",
    "ron_ohm",
    "beta", "gain_level_v", "gain", "slew_v_per_s", "tau_s",
    "hold_time_s", "sampled_noise_vrms", "hold_noise_vrms", "noise", "frozen", "seed"
  };

  // MODEL
  logic        clk;
  logic        restart;
  real         sample_rate_hz, amplitude_v, common_mode_v, track_time_s, cs_f, beta;
  real         source_ohm, reset_ohm, reset_cubic_v_per_a3;
  real         slew_v_per_s, tau_s, hold_time_s, sampled_noise_vrms, hold_noise_vrms;
  int          record_length, tone_bin, track_steps, ron_points, gain_points;
  real         ron_level_v [TABLE_POINTS];
  real         ron_ohm [TABLE_POINTS];
  real         gain_level_v [TABLE_POINTS];
  real         gain [TABLE_POINTS];
  logic        noise;
  logic        frozen;
  logic [63:0] seed;
  real         sampled_v, held_v;

  gelhold #(.TABLE_POINTS(TABLE_POINTS)) model (.*);

  // FILE READING
  real   values [string][$];
  string parameter_file;

  task automatic fail(input string message);
    $fatal(1, "gelhold_tb: %s", message);
  endtask

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  // [+-] digits [. digits] [e [+-] digits], with at least one digit before the exponent
  function automatic bit is_number(input string text);
    int position = 0;
    int digits = 0;
    if (position < text.len() && (text.getc(position) == "+" || text.getc(position) == "-")) position++;
    while (position < text.len() && is_digit(text.getc(position))) begin
      position++;
      digits++;
    end
    if (position < text.len() && text.getc(position) == ".") begin
      position++;
      while (position < text.len() && is_digit(text.getc(position))) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (position < text.len() && (text.getc(position) == "e" || text.getc(position) == "E")) begin
      position++;
      digits = 0;
      if (position < text.len() && (text.getc(position) == "+" || text.getc(position) == "-")) position++;
      while (position < text.len() && is_digit(text.getc(position))) begin
        position++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  function automatic words_t words_of(input string line);
    words_t words;
    int start = -1;
    // The queue is emptied first because Verilator 5.032 keeps it from the previous call.
    words.delete();
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line.getc(i)) || line.getc(i) == "#") begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
        if (i < line.len() && line.getc(i) == "#") break;
      end else if (start < 0) start = i;
    end
    return words;
  endfunction

  function automatic bit is_known(input string name);
    foreach (names[i]) if (names[i] == name) return 1'b1;
    return 1'b0;
  endfunction

  function automatic bit is_table(input string name);
    return name == "ron_level_v" || name == "ron_ohm" || name == "gain_level_v" || name == "gain";
  endfunction

  task automatic read_file(input string file_name);
    int descriptor;
    int line_number = 0;
    string line;
    words_t words;
    real number;
    descriptor = $fopen(file_name, "r");
    if (descriptor == 0) fail($sformatf("cannot open parameter file '%s'", file_name));
    while ($fgets(line, descriptor) > 0) begin
      line_number++;
      words = words_of(line);
      if (words.size() == 0) continue;
      if (!is_known(words[0]))
        fail($sformatf("%s:%0d: unknown parameter '%s'", file_name, line_number, words[0]));
      if (values.exists(words[0]) != 0)
        fail($sformatf("%s:%0d: %s is given twice", file_name, line_number, words[0]));
      if (words.size() == 1)
        fail($sformatf("%s:%0d: %s has no value", file_name, line_number, words[0]));
      if (!is_table(words[0]) && words.size() > 2)
        fail($sformatf("%s:%0d: %s takes one number, got %0d", file_name, line_number, words[0], words.size() - 1));
      if (words.size() - 1 > TABLE_POINTS)
        fail($sformatf("%s:%0d: %s has %0d points, at most %0d are allowed", file_name, line_number, words[0],
                       words.size() - 1, TABLE_POINTS));
      values[words[0]] = {};
      for (int i = 1; i < words.size(); i++) begin
        if (!is_number(words[i]))
          fail($sformatf("%s:%0d: %s: '%s' is not a number", file_name, line_number, words[0], words[i]));
        number = words[i].atoreal();
        if (number - number != 0.0)
          fail($sformatf("%s:%0d: %s: '%s' is out of range", file_name, line_number, words[0], words[i]));
        values[words[0]].push_back(number);
      end
    end
    $fclose(descriptor);
    foreach (names[i])
      if (values.exists(names[i]) == 0) fail($sformatf("%s: parameter %s is missing", file_name, names[i]));
  endtask

  // CHECKS
  function automatic real scalar(input string name);
    return values[name][0];
  endfunction

  task automatic require(input bit condition, input string message);
    if (!condition) fail($sformatf("%s: %s", parameter_file, message));
  endtask

  task automatic require_whole(input string name, input real lowest, input real highest);
    real value = scalar(name);
    require(value == $floor(value) && value >= lowest && value <= highest,
            $sformatf("%s must be a whole number from %0.0f to %0.0f, got %g", name, lowest, highest, value));
  endtask

  task automatic require_table(input string level_name, input string value_name);
    require(values[level_name].size() == values[value_name].size(),
            $sformatf("%s has %0d points and %s %0d", level_name, values[level_name].size(), value_name,
                      values[value_name].size()));
    for (int i = 1; i < values[level_name].size(); i++)
      require(values[level_name][i] > values[level_name][i - 1],
              $sformatf("%s must rise strictly, point %0d (%g) is not above point %0d (%g)", level_name, i,
                        values[level_name][i], i - 1, values[level_name][i - 1]));
    for (int i = 0; i < values[value_name].size(); i++)
      require(values[value_name][i] > 0.0, $sformatf("%s must be positive, point %0d is %g", value_name, i,
                                                     values[value_name][i]));
  endtask

  task automatic check_values();
    require(scalar("sample_rate_hz") > 0.0, "sample_rate_hz must be positive");
    require_whole("record_length", 4.0, 2147483647.0);
    require_whole("tone_bin", 1.0, 2147483647.0);
    // a tone above half the record is undersampled and folds, but never onto DC or half the record
    require(longint'(scalar("tone_bin")) % longint'(scalar("record_length")) != 0
            && 2 * (longint'(scalar("tone_bin")) % longint'(scalar("record_length"))) != longint'(scalar("record_length")),
            $sformatf("tone_bin %0.0f folds onto DC or half the record length %0.0f", scalar("tone_bin"),
                      scalar("record_length")));
    require(scalar("amplitude_v") >= 0.0, "amplitude_v must not be negative");
    require(scalar("common_mode_v") >= 0.0, "common_mode_v must not be negative");
    require(scalar("track_time_s") > 0.0, "track_time_s must be positive");
    require(scalar("hold_time_s") > 0.0, "hold_time_s must be positive");
    require((scalar("track_time_s") + scalar("hold_time_s")) * scalar("sample_rate_hz") <= 1.0,
            "track_time_s and hold_time_s must fit in one sample period");
    require_whole("track_steps", 1.0, real'(MAXIMUM_TRACK_STEPS));
    require(scalar("cs_f") > 0.0, "cs_f must be positive");
    require(scalar("source_ohm") >= 0.0, "source_ohm must not be negative");
    require(scalar("reset_ohm") >= 0.0, "reset_ohm must not be negative");
    require_table("ron_level_v", "ron_ohm");
    require(scalar("beta") > 0.0 && scalar("beta") <= 1.0, "beta must lie above 0 and at most 1");
    require_table("gain_level_v", "gain");
    require(scalar("slew_v_per_s") > 0.0, "slew_v_per_s must be positive");
    require(scalar("tau_s") > 0.0, "tau_s must be positive");
    require(scalar("sampled_noise_vrms") >= 0.0, "sampled_noise_vrms must not be negative");
    require(scalar("hold_noise_vrms") >= 0.0, "hold_noise_vrms must not be negative");
    require(scalar("noise") == 0.0 || scalar("noise") == 1.0, "noise must be 0 or 1");
    require(scalar("frozen") == 0.0 || scalar("frozen") == 1.0, "frozen must be 0 or 1");
    require_whole("seed", 0.0, LARGEST_SEED);
  endtask

  task automatic apply_values();
    sample_rate_hz = scalar("sample_rate_hz");
    record_length = int'(scalar("record_length"));
    tone_bin = int'(scalar("tone_bin"));
    amplitude_v = scalar("amplitude_v");
    common_mode_v = scalar("common_mode_v");
    track_time_s = scalar("track_time_s");
    track_steps = int'(scalar("track_steps"));
    cs_f = scalar("cs_f");
    source_ohm = scalar("source_ohm");
    reset_ohm = scalar("reset_ohm");
    reset_cubic_v_per_a3 = scalar("reset_cubic_v_per_a3");
    beta = scalar("beta");
    slew_v_per_s = scalar("slew_v_per_s");
    tau_s = scalar("tau_s");
    hold_time_s = scalar("hold_time_s");
    sampled_noise_vrms = scalar("sampled_noise_vrms");
    hold_noise_vrms = scalar("hold_noise_vrms");
    noise = scalar("noise") != 0.0;
    frozen = scalar("frozen") != 0.0;
    seed = 64'(longint'(scalar("seed")));

    ron_points = values["ron_level_v"].size();
    gain_points = values["gain_level_v"].size();
    for (int i = 0; i < TABLE_POINTS; i++) begin
      ron_level_v[i] = (i < ron_points) ? values["ron_level_v"][i] : 0.0;
      ron_ohm[i] = (i < ron_points) ? values["ron_ohm"][i] : 0.0;
      gain_level_v[i] = (i < gain_points) ? values["gain_level_v"][i] : 0.0;
      gain[i] = (i < gain_points) ? values["gain"][i] : 0.0;
    end
  endtask

  // RUN
  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  initial begin
    string output_file, sampled_file;
    int descriptor;
    int sampled_descriptor;

    restart = 1'b1;
    sampled_descriptor = 0;
    if (!$value$plusargs("params=%s", parameter_file)) fail("no parameter file, give +params=FILE");
    if (!$value$plusargs("out=%s", output_file)) fail("no output file, give +out=FILE");
    read_file(parameter_file);
    check_values();
    apply_values();
    descriptor = $fopen(output_file, "w");
    if (descriptor == 0) fail($sformatf("cannot write output file '%s'", output_file));
    if ($value$plusargs("sampled=%s", sampled_file)) begin
      sampled_descriptor = $fopen(sampled_file, "w");
      if (sampled_descriptor == 0) fail($sformatf("cannot write sampled-value file '%s'", sampled_file));
    end

    @(posedge clk);
    @(negedge clk) restart = 1'b0;
    for (int n = 0; n < record_length; n++) begin
      @(negedge clk);
      $fwrite(descriptor, "%.17e\n", held_v);
      if (sampled_descriptor != 0) $fwrite(sampled_descriptor, "%.17e\n", sampled_v);
    end

    $fclose(descriptor);
    if (sampled_descriptor != 0) $fclose(sampled_descriptor);
    $finish;
  end

endmodule
