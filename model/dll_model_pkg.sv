// Parameter file access for the loop model.
package dll_model_pkg;

  // One lookup a call: the file is small and read only at time zero.
  function automatic real param(input string name);
    string path, line, key;
    integer fd, count;
    real value;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "dll_model: no +params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "dll_model: cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      line = "";
      count = $fgets(line, fd);
      if (count > 0 && line.len() > 0 && line.substr(0, 0) != "#") begin
        key = "";
        count = $sscanf(line, "%s %f", key, value);
        if (count == 2 && key == name) begin
          $fclose(fd);
          return value;
        end
      end
    end
    $fclose(fd);
    $fatal(1, "dll_model: parameter %s missing from %s", name, path);
    return 0.0;
  endfunction

  // True when the file holds name; a fit may leave out what its bench never uses
  function automatic bit param_present(input string name);
    string path, line, key;
    integer fd, count;
    real value;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "dll_model: no +params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "dll_model: cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      line = "";
      count = $fgets(line, fd);
      if (count > 0 && line.len() > 0 && line.substr(0, 0) != "#") begin
        key = "";
        count = $sscanf(line, "%s %f", key, value);
        if (count == 2 && key == name) begin
          $fclose(fd);
          return 1'b1;
        end
      end
    end
    $fclose(fd);
    return 1'b0;
  endfunction

  function automatic real param_at(input string name, input integer index);
    return param($sformatf("%s_%0d", name, index));
  endfunction

endpackage
