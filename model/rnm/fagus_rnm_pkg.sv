// FAGUS model parameters
`timescale 1ps/1fs

package fagus_rnm_pkg;

  // read `name = value` from the file named by +rnm=FILE; a name the file lacks keeps its
  // default, and a line may carry a comment after '#'
  function automatic real rnm_param(input string name, input real fallback);
    string file, line, key, text;
    int fd, split, stop;
    real value;

    rnm_param = fallback;
    if (!$value$plusargs("rnm=%s", file)) return fallback;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model parameter file %s cannot be read", file);

    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) <= 0) continue;

      // strip the comment, split at '='
      stop = line.len();
      split = -1;
      for (int k = 0; k < line.len(); k++) begin
        if (line[k] == "#" && k < stop) stop = k;
        if (line[k] == "=" && split < 0 && k < stop) split = k;
      end
      if (split < 1) continue;
      key = trim(line.substr(0, split - 1));
      text = trim(line.substr(split + 1, stop - 1));
      if (key != name) continue;
      if ($sscanf(text, "%f", value) != 1)
        $fatal(1, "model parameter %s in %s is not a number: '%s'", name, file, text);
      rnm_param = value;
    end
    $fclose(fd);
  endfunction

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_blank(text[first])) first++;
    while (last >= first && is_blank(text[last])) last--;
    if (first > last) trim = "";
    else trim = text.substr(first, last);
  endfunction

  function automatic bit is_blank(input byte c);
    // space, tab, line feed, carriage return
    is_blank = (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13);
  endfunction

endpackage
