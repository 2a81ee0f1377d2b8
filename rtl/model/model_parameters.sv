`timescale 1ns / 1ps

// fitted block parameters, one "name value" pair a line in the file given by +parameters=
package model_parameters;

    function automatic real value(input string name);
        string path;
        string key;
        real   number;
        int    file;
        int    count;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "model: no +parameters= file given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %g\n", key, number);
            if (count != 2)
                $fatal(1, "model: unreadable line in %s", path);
            if (key == name) begin
                $fclose(file);
                return number;
            end
        end
        $fclose(file);
        $fatal(1, "model: %s is not in %s", name, path);
        return 0.0;
    endfunction

endpackage
