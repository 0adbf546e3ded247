// Reader of the model's parameter file: "name value" and "name index value" lines, # comments.
package abecol_model_params;

    // the file named by the module parameter, else by +abecol_params=PATH
    function automatic string file_name(input string given);
        string path;
        if (given != "")
            return given;
        if (!$value$plusargs("abecol_params=%s", path))
            $fatal(1, "abecol model: no parameter file, give +abecol_params=PATH or the PARAMS parameter");
        return path;
    endfunction

    // mismatch draws: +abecol_seed=N, where 0 (the default) is the nominal part
    function automatic int mismatch_seed();
        int seed;
        if (!$value$plusargs("abecol_seed=%d", seed))
            seed = 0;
        if (seed < 0)
            $fatal(1, "abecol model: the mismatch seed must not be negative");
        return seed;
    endfunction

    // One value. A scalar is asked for with index -1. A missing name, a second entry of the
    // same name and index, and a line that does not parse are fatal.
    function automatic real lookup(input string path, input string name, input int index);
        int file, fields, line_index, found;
        string line, word, rest;
        real value, result;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "abecol model: parameter file %s cannot be opened", path);
        found = 0;
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            word = "";
            if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#" || word != name)
                continue;
            if (index < 0) begin
                fields = $sscanf(line, "%s %f %s", word, value, rest);
                line_index = -1;
                if (fields != 2)
                    $fatal(1, "abecol model: %s: '%s' is not '%s value'", path, trimmed(line), name);
            end else begin
                fields = $sscanf(line, "%s %d %f %s", word, line_index, value, rest);
                if (fields != 3)
                    $fatal(1, "abecol model: %s: '%s' is not '%s index value'", path, trimmed(line), name);
            end
            if (line_index == index) begin
                if (found)
                    $fatal(1, "abecol model: %s gives %s %0d twice", path, name, index);
                found = 1;
                result = value;
            end
        end
        $fclose(file);
        if (!found) begin
            if (index < 0)
                $fatal(1, "abecol model: %s has no %s", path, name);
            else
                $fatal(1, "abecol model: %s has no %s %0d", path, name, index);
        end
        return result;
    endfunction

    function automatic real scalar(input string path, input string name);
        return lookup(path, name, -1);
    endfunction

    function automatic real entry(input string path, input string name, input int index);
        return lookup(path, name, index);
    endfunction

    function automatic string trimmed(input string line);
        int last;
        last = line.len() - 1;
        while (last >= 0 && (line.substr(last, last) == "\n" || line.substr(last, last) == "\r"))
            last--;
        if (last < 0)
            return "";
        return line.substr(0, last);
    endfunction

endpackage
