// -----------------------------------------------------------------------------
// hoap_model_params.sv   Parameter file reader for the channel model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Icarus needs this package ahead of its users on the compile line.
package hoap_model_params;

    localparam int CODES = 64;
    localparam int NAMED = 12;
    localparam int COUNT = NAMED + CODES;

    string NAMED_PARAMETERS [NAMED] = '{
        "i_bias", "i_dark", "r_f", "c_f", "c_in", "v_ground",
        "out_high", "out_low", "pd_low", "pd_high", "v_offset", "i_half"
    };

    string path;
    bit    loaded;
    real   values [COUNT];
    int    given_on [COUNT];
    string words [$];

    // =========================================================================
    // Names
    // =========================================================================

    function automatic string name_of(int index);
        if (index < NAMED) return NAMED_PARAMETERS[index];
        return $sformatf("i_code_%0d", index - NAMED);
    endfunction

    function automatic int index_of(string name);
        for (int index = 0; index < COUNT; index++)
            if (name_of(index) == name) return index;
        return -1;
    endfunction

    // =========================================================================
    // Line parsing
    // =========================================================================

    // Icarus reads "\r" as a plain r, so the carriage return is given by its code.
    function automatic bit is_space(byte character);
        return character == " " || character == "\t" || character == "\n" || character == 8'h0d;
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // Accepts [sign] digits [. digits] [e [sign] digits] and nothing else, so
    // that a value with trailing text is refused instead of read in part.
    function automatic bit is_number(string text);
        int position = 0;
        int mantissa = 0;
        int exponent = 0;

        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            mantissa++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                mantissa++;
            end
        end
        if (mantissa == 0) return 1'b0;

        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                exponent++;
            end
            if (exponent == 0) return 1'b0;
        end

        return position == text.len();
    endfunction

    // words of one line, comment cut
    function automatic void split(string line);
        int start = -1;

        words.delete();
        for (int position = 0; position <= line.len(); position++) begin
            if (position == line.len() || line[position] == "#" || is_space(line[position])) begin
                if (start >= 0) words.push_back(line.substr(start, position - 1));
                start = -1;
                if (position < line.len() && line[position] == "#") break;
            end else if (start < 0) begin
                start = position;
            end
        end
    endfunction

    function automatic string stripped(string line);
        int last = line.len() - 1;
        while (last >= 0 && is_space(line[last])) last--;
        if (last < 0) return "";
        return line.substr(0, last);
    endfunction

    // =========================================================================
    // File
    // =========================================================================

    function automatic void load();
        int    file;
        int    number;
        int    index;
        real   value;
        string line;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "model parameters: no file given, run with +model_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: cannot open the model parameter file", path);

        number = 0;
        while ($fgets(line, file)) begin
            number++;
            split(line);
            if (words.size() == 0) continue;

            if (words.size() != 2 || !is_number(words[1]))
                $fatal(1, "%s:%0d: expected 'name value', read '%s'", path, number, stripped(line));
            index = index_of(words[0]);
            if (index < 0)
                $fatal(1, "%s:%0d: unknown parameter %s", path, number, words[0]);
            if (given_on[index] != 0)
                $fatal(1, "%s:%0d: %s repeated, first given on line %0d",
                       path, number, words[0], given_on[index]);

            // inf - inf and nan - nan are nan, which compares unequal to 0
            value = words[1].atoreal();
            if (value - value != 0.0)
                $fatal(1, "%s:%0d: %s = %s is not finite", path, number, words[0], words[1]);

            values[index]   = value;
            given_on[index] = number;
        end
        $fclose(file);

        for (index = 0; index < COUNT; index++)
            if (given_on[index] == 0)
                $fatal(1, "%s: no value for %s", path, name_of(index));

        loaded = 1'b1;
    endfunction

    // =========================================================================
    // Access
    // =========================================================================

    // The file is read on the first call, whichever block makes it.
    function automatic real value(string name);
        int index;

        if (!loaded) load();
        index = index_of(name);
        if (index < 0)
            $fatal(1, "%s: the model asked for %s, which is no parameter name", path, name);
        return values[index];
    endfunction

    function automatic real code_current(int code);
        return value($sformatf("i_code_%0d", code));
    endfunction

endpackage
