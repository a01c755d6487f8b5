// decoder replay bench

`timescale 1ps / 1ps

module decoder_replay;

    logic        clk, rst_n, range;
    logic [14:0] sa, sb;
    logic [5:0]  code;
    logic        valid, range_sync;

    decoder core (
        .clk   (clk),
        .rst_n (rst_n),
        .range (range),
        .sa    (sa),
        .sb    (sb),
        .range_sync (range_sync),
        .code  (code),
        .valid (valid)
    );

    string       events_name, changes_name, text, stamp, word, extra;
    integer      events, changes, fields, line;
    longint      moment;
    logic [32:0] inputs;

    // Accept a field of digits from 0 to highest
    function automatic bit numeral(input string word, input byte highest);
        if (word.len() == 0)
            return 0;
        for (int i = 0; i < word.len(); i++)
            if (word[i] < "0" || word[i] > highest)
                return 0;
        return 1;
    endfunction

    // Write every change of the outputs
    always @(code, valid, range_sync)
        $fdisplay(changes, "%0d %b %b %b", $time, code, valid, range_sync);

    initial begin
        if (!$value$plusargs("events=%s", events_name) || !$value$plusargs("changes=%s", changes_name))
            $fatal(1, "give +events=FILE and +changes=FILE");
        events = $fopen(events_name, "r");
        if (events == 0)
            $fatal(1, "cannot read %s", events_name);
        changes = $fopen(changes_name, "w");
        if (changes == 0)
            $fatal(1, "cannot write %s", changes_name);

        // Start from zero, as the co-simulation bridge does before its first input
        {clk, rst_n, range, sa, sb} = '0;

        // Apply each line at its time, all inputs of a line at once
        line = 0;
        while ($fgets(text, events)) begin
            line = line + 1;
            fields = $sscanf(text, "%s %s %s", stamp, word, extra);
            if (fields != 2 || !numeral(stamp, "9") || word.len() != 33 || !numeral(word, "1"))
                $fatal(1, "%s line %0d is not a time and 33 bits: %s", events_name, line, text);
            void'($sscanf(stamp, "%d", moment));
            void'($sscanf(word, "%b", inputs));
            if (moment < $time)
                $fatal(1, "%s line %0d goes back in time", events_name, line);
            #(moment - $time);
            {clk, rst_n, range, sa, sb} = inputs;
        end
        if (line == 0)
            $fatal(1, "%s holds no events", events_name);

        // Let the last edge reach the outputs
        #1;
        $fclose(changes);
        $finish;
    end

endmodule
