// Model testbench

module model_tb;

    kei_split_model model ();

    function automatic string plusarg(input string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text) || text == "")
            $fatal(1, "model_tb: +%s= is missing", name);
        return text;
    endfunction

    function automatic int whole_text(input string name, input string text);
        int value = 0;

        if (text.len() == 0 || text.len() > 9)
            $fatal(1, "model_tb: +%s=%s is not a whole number of 1 to 9 digits", name, text);
        for (int index = 0; index < text.len(); index++) begin
            if (!model.is_digit(text[index]))
                $fatal(1, "model_tb: +%s=%s is not a whole number", name, text);
            value = value * 10 + (text[index] - "0");
        end
        return value;
    endfunction

    function automatic int whole(input string name);
        return whole_text(name, plusarg(name));
    endfunction

    function automatic real number(input string name);
        string text;

        text = plusarg(name);
        if (!model.is_number(text))
            $fatal(1, "model_tb: +%s=%s is not a finite number", name, text);
        return text.atoreal();
    endfunction

    function automatic int open_output(input string path);
        int file;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_tb: cannot write %s", path);
        return file;
    endfunction

    // Convert a coherent sine, with x and its slope taken at each hold instant
    task automatic run_sine(input string out);
        int         points;
        int         cycles;
        real        rate;
        real        dbfs;
        real        amplitude;
        real        omega;
        real        time_s;
        int         file;
        logic [9:0] code;

        points = whole("points");
        cycles = whole("cycles");
        rate   = number("rate");
        dbfs   = number("dbfs");
        if (points < 2)
            $fatal(1, "model_tb: +points=%0d is too few", points);
        if (cycles < 1 || 2 * cycles >= points)
            $fatal(1, "model_tb: +cycles=%0d must lie from 1 to under half of +points=%0d", cycles, points);
        if (rate <= 0.0)
            $fatal(1, "model_tb: +rate=%g is not positive", rate);
        if (dbfs > 0.0)
            $fatal(1, "model_tb: +dbfs=%g is above full scale", dbfs);

        // Full scale is plus and minus vref differential
        amplitude = model.vref * 10.0 ** (dbfs / 20.0);
        omega = 2.0 * 3.14159265358979323846 * cycles * rate / points;
        $display("model_tb: sine of %0d cycles in %0d points at %g S/s, %g V peak",
                 cycles, points, rate, amplitude);

        file = open_output(out);
        $fdisplay(file, "# points %0d", points);
        $fdisplay(file, "# cycles %0d", cycles);
        for (int index = 0; index < points; index++) begin
            time_s = index / rate;
            model.convert(amplitude * $sin(omega * time_s), amplitude * omega * $cos(omega * time_s), code);
            $fdisplay(file, "%0d", code);
        end
        $fclose(file);
    endtask

    // Convert each level of a file, held with no slope
    task automatic run_levels(input string out);
        string      path;
        string      line;
        string      first;
        string      second;
        int         input_file;
        int         file;
        int         line_number = 0;
        int         count;
        int         levels = 0;
        real        x;
        logic [9:0] code;

        path = plusarg("levels");
        input_file = $fopen(path, "r");
        if (input_file == 0)
            $fatal(1, "model_tb: cannot read %s", path);
        file = open_output(out);
        while ($fgets(line, input_file) > 0) begin
            line_number++;
            model.words(line, count, first, second);
            if (count == 0 || first[0] == "#")
                continue;
            if (count != 1)
                $fatal(1, "model_tb: %s:%0d: expected one level in V, got '%s'", path, line_number,
                       model.trimmed(line));
            if (!model.is_number(first))
                $fatal(1, "model_tb: %s:%0d: the level '%s' is not a finite number", path, line_number, first);
            x = first.atoreal();
            model.convert(x, 0.0, code);
            $fdisplay(file, "%.9g %0d", x, code);
            levels++;
        end
        $fclose(input_file);
        $fclose(file);
        if (levels == 0)
            $fatal(1, "model_tb: %s holds no level", path);
        $display("model_tb: converted %0d levels", levels);
    endtask

    initial begin
        string mode;
        string out;
        string text;

        model.load(plusarg("params"));
        out = plusarg("out");
        mode = plusarg("mode");

        // Set up the noise draws
        text = plusarg("noise");
        if (text != "0" && text != "1")
            $fatal(1, "model_tb: +noise=%s must be 0 or 1", text);
        model.noise = (text == "1");
        text = plusarg("seed");
        if (text[0] == "-")
            model.seed = -whole_text("seed", text.substr(1, text.len() - 1));
        else
            model.seed = whole_text("seed", text);
        $display("model_tb: noise %0d, seed %0d", model.noise, model.seed);

        // Icarus 13 miscompiles a case on a string, so the mode is picked by comparisons
        if (mode == "sine")
            run_sine(out);
        else if (mode == "levels")
            run_levels(out);
        else
            $fatal(1, "model_tb: +mode=%s is neither sine nor levels", mode);
        $display("model_tb: wrote %s", out);
        $finish;
    end

endmodule
