// -----------------------------------------------------------------------------
// table_loader.vh     table file into the LUT through the register port
// -----------------------------------------------------------------------------

localparam LINE_CHARS = 256;

reg     [8*LINE_CHARS:1] table_line;
integer                  table_read;
reg     [2:0]            table_codes [0:31];

// $fgets places the line at the low end of table_line, so character i of a
// line of n characters sits in byte n - 1 - i.
function [7:0] line_char(input integer position);
    begin
        line_char = table_line[8 * (table_read - position) -: 8];
    end
endfunction

function is_space(input [7:0] character);
    begin
        is_space = character == " " || character == 8'h09;
    end
endfunction

function is_data(input integer length);
    integer position;
    begin
        position = 1;
        while (position < length && is_space(line_char(position)))
            position = position + 1;
        is_data = line_char(0) >= "0" && line_char(0) <= "7"
                  && (length == 1
                      || (position > 1 && position + 1 < length
                          && line_char(position) == "/" && line_char(position + 1) == "/"));
    end
endfunction

// The file is checked whole before the first write, so a refused file leaves
// the table as it was.
task load_table(input [8*512:1] path);
    integer file;
    integer length;
    integer number;
    integer count;
    begin
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "TABLE FAIL %0s: cannot be opened", path);

        number = 0;
        count  = 0;
        table_read = $fgets(table_line, file);
        while (table_read > 0) begin
            number = number + 1;
            length = table_read;
            if (line_char(length - 1) == 8'h0a)
                length = length - 1;
            else if (table_read == LINE_CHARS)
                $fatal(1, "TABLE FAIL %0s:%0d: longer than %0d characters",
                       path, number, LINE_CHARS - 1);
            if (length > 0 && line_char(length - 1) == 8'h0d)
                length = length - 1;

            if (length == 0)
                $fatal(1, "TABLE FAIL %0s:%0d: blank line", path, number);
            if (!(length >= 2 && line_char(0) == "/" && line_char(1) == "/")) begin
                if (!is_data(length))
                    $fatal(1, "TABLE FAIL %0s:%0d: not one octal digit with an optional comment",
                           path, number);
                if (count == 32)
                    $fatal(1, "TABLE FAIL %0s:%0d: data line 33, a table has 32", path, number);
                table_codes[count] = line_char(0) - "0";
                count = count + 1;
            end
            table_read = $fgets(table_line, file);
        end
        $fclose(file);

        if (count < 32)
            $fatal(1, "TABLE FAIL %0s:%0d: the file ends after %0d data lines, a table has 32",
                   path, number + 1, count);

        for (count = 0; count < 32; count = count + 1)
            write_reg(32 + count, table_codes[count]);
    end
endtask
