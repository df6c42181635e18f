// kei-split real-number model

module kei_split_model;

    // Parameters, all read from the parameters file
    real vref;
    real input_cm;
    real gain;
    real top_zero;
    real step [10];
    real cmp_offset;
    real cmp_noise;
    real ktc_noise;
    real tau_0;
    real tau_1;
    real tau_2;

    // Noise draws
    bit     noise = 1'b0;
    integer seed = 1;

    bit loaded = 1'b0;

    localparam int COUNT = 20;

    // Name the values of the parameters file by index
    // Icarus has no unpacked array parameters, so the names come from a case.
    function automatic string name_of(input int index);
        case (index)
            0:       return "vref";
            1:       return "input_cm";
            2:       return "gain";
            3:       return "top_zero";
            14:      return "cmp_offset";
            15:      return "cmp_noise";
            16:      return "ktc_noise";
            17:      return "tau_0";
            18:      return "tau_1";
            19:      return "tau_2";
            default: return $sformatf("step_%0d", 13 - index);
        endcase
    endfunction

    // Icarus reads "\r" as a plain r, so the carriage return is given by its code
    function automatic bit is_space(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == 8'd13;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic string trimmed(input string line);
        int last;
        last = line.len() - 1;
        while (last >= 0 && is_space(line[last]))
            last--;
        if (last < 0)
            return "";
        return line.substr(0, last);
    endfunction

    // Split a line into words, giving the count and the first two
    task automatic words(input string line, output int count, output string first, output string second);
        int start;
        int index = 0;

        count = 0;
        first = "";
        second = "";
        while (index < line.len()) begin
            if (is_space(line[index])) begin
                index++;
            end else begin
                start = index;
                while (index < line.len() && !is_space(line[index]))
                    index++;
                if (count == 0)
                    first = line.substr(start, index - 1);
                else if (count == 1)
                    second = line.substr(start, index - 1);
                count++;
            end
        end
    endtask

    // Accept a decimal number with an optional exponent, if it is finite
    function automatic bit is_number(input string text);
        int  index = 0;
        int  digits = 0;
        int  exponent_digits = 0;
        real value;

        if (index < text.len() && (text[index] == "+" || text[index] == "-"))
            index++;
        while (index < text.len() && is_digit(text[index])) begin
            index++;
            digits++;
        end
        if (index < text.len() && text[index] == ".") begin
            index++;
            while (index < text.len() && is_digit(text[index])) begin
                index++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
            index++;
            if (index < text.len() && (text[index] == "+" || text[index] == "-"))
                index++;
            while (index < text.len() && is_digit(text[index])) begin
                index++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 1'b0;
        end
        if (index != text.len())
            return 1'b0;

        // An exponent past the range of a real reads as infinity
        value = text.atoreal();
        return value - value == 0.0;
    endfunction

    task automatic load(input string path);
        int    file;
        int    line_number = 0;
        int    count;
        int    index;
        string line;
        string name;
        string text;
        real   values [COUNT];
        bit    seen [COUNT];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "kei_split_model: cannot read %s", path);

        // Read one 'name value' pair a line
        while ($fgets(line, file) > 0) begin
            line_number++;
            words(line, count, name, text);
            if (count == 0 || name[0] == "#")
                continue;
            if (count != 2)
                $fatal(1, "kei_split_model: %s:%0d: expected 'name value', got '%s'", path, line_number,
                       trimmed(line));
            index = -1;
            for (int i = 0; i < COUNT; i++)
                if (name_of(i) == name)
                    index = i;
            if (index < 0)
                $fatal(1, "kei_split_model: %s:%0d: unknown name '%s'", path, line_number, name);
            if (seen[index])
                $fatal(1, "kei_split_model: %s:%0d: %s appears twice", path, line_number, name);
            if (!is_number(text))
                $fatal(1, "kei_split_model: %s:%0d: the value of %s is not a finite number ('%s')",
                       path, line_number, name, text);
            values[index] = text.atoreal();
            seen[index] = 1'b1;
        end
        $fclose(file);

        for (int i = 0; i < COUNT; i++)
            if (!seen[i])
                $fatal(1, "kei_split_model: %s: %s is missing", path, name_of(i));

        vref       = values[0];
        input_cm   = values[1];
        gain       = values[2];
        top_zero   = values[3];
        for (int bit_index = 9; bit_index >= 0; bit_index--)
            step[bit_index] = values[13 - bit_index];
        cmp_offset = values[14];
        cmp_noise  = values[15];
        ktc_noise  = values[16];
        tau_0      = values[17];
        tau_1      = values[18];
        tau_2      = values[19];
        loaded = 1'b1;
    endtask

    // Draw a standard normal number, or zero with noise off
    // The integer draw is scaled down by a million, which leaves steps of a millionth of a sigma.
    function automatic real draw();
        if (!noise)
            return 0.0;
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    function automatic real tau(input real pin);
        return tau_0 + tau_1 * pin + tau_2 * pin * pin;
    endfunction

    function automatic real sample(input real x, input real slope);
        real vp;
        real vn;
        real hp;
        real hn;

        if (!loaded)
            $fatal(1, "kei_split_model: sample before load");

        // Let each pin lag by the delay of its own switch
        vp = input_cm + x / 2.0;
        vn = input_cm - x / 2.0;
        hp = vp - tau(vp) * (slope / 2.0);
        hn = vn - tau(vn) * (-slope / 2.0);

        return hp - hn + ktc_noise * draw();
    endfunction

    function automatic logic decide(input real held, input logic [9:0] trial);
        real residue;

        // Subtract the steps of the set bits
        residue = gain * held + top_zero;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (trial[bit_index])
                residue -= step[bit_index];

        return residue + cmp_offset + cmp_noise * draw() > 0.0;
    endfunction

    task automatic convert(input real x, input real slope, output logic [9:0] code);
        real        held;
        logic [9:0] trial;

        held = sample(x, slope);

        // Try each bit from the MSB down
        code = '0;
        for (int bit_index = 9; bit_index >= 0; bit_index--) begin
            trial = code | (10'd1 << bit_index);
            if (decide(held, trial))
                code = trial;
        end
    endtask

endmodule
