// Block parameters, read once from the file named by +params=FILE ("name value" a line)
`timescale 1us/1ps
package model_params;

  real values[string];
  bit loaded = 0;
  bit from_file = 0;
  string source = "";

  function automatic void load();
    int file;
    string line;
    string name;
    real value;
    int number = 0;

    loaded = 1;
    if (!$value$plusargs("params=%s", source)) return;
    from_file = 1;
    file = $fopen(source, "r");
    if (file == 0) $fatal(1, "model_params: cannot open %s", source);
    while ($fgets(line, file) > 0) begin
      number++;
      if (line.len() <= 1 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "model_params: %s:%0d: expected 'name value'", source, number);
      if (value != value) $fatal(1, "model_params: %s:%0d: %s is not a number", source, number, name);
      values[name] = value;
    end
    $fclose(file);
  endfunction

  // A run with a file takes every value from it, so a name missing there stops the run; a run
  // without one gets the design value.
  function automatic real get(string name, real fallback);
    if (!loaded) load();
    if (!from_file) return fallback;
    if (!values.exists(name)) $fatal(1, "model_params: %s has no %s", source, name);
    return values[name];
  endfunction

endpackage
