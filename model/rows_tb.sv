// Read sequence for columns of the model: one 10 us row after another with the bench's phases.
// Each row of rows.txt gives a column's codes and the pixel charge on each line; every row's
// VOUT is printed 9 us into the row, as the transistor benches take it. A parasitic current
// into the lines (+parasitic_row, +parasitic_s_na, +parasitic_d_na) flows in one row from
// PH_SHR's fall to PH_SHS's fall, as in the parasitic bench.
`timescale 1ns / 1ps

module rows_tb;

    // rows.txt: column row ofs gain test charge_s_fc charge_d_fc
    localparam integer ROWS = `ROWS;
    localparam integer COLUMNS = `COLUMNS;

    logic ph_rst, ph_amp, ph_shr, ph_shs, ph_inj;
    real vdd, vss, ibias;

    logic [4:0] ofs [0:COLUMNS-1];
    logic [2:0] gain [0:COLUMNS-1];
    logic test [0:COLUMNS-1];
    real line_s [0:COLUMNS-1];
    real line_d [0:COLUMNS-1];
    real sig_s [0:COLUMNS-1];
    real sig_d [0:COLUMNS-1];
    real rst_s [0:COLUMNS-1];
    real rst_d [0:COLUMNS-1];

    integer row_ofs [0:COLUMNS-1][0:ROWS-1];
    integer row_gain [0:COLUMNS-1][0:ROWS-1];
    integer row_test [0:COLUMNS-1][0:ROWS-1];
    real row_charge_s [0:COLUMNS-1][0:ROWS-1];
    real row_charge_d [0:COLUMNS-1][0:ROWS-1];
    integer rows_of [0:COLUMNS-1];

    `include "columns.svh"

    // The pixel's charge reaches the line as its row select closes, here over 100 ns.
    localparam real TRANSFER_NS = 100.0;

    integer file, count, column_index, row_index, code_ofs, code_gain, code_test, row, k;
    real charge_s, charge_d;
    string path;

    task automatic load();
        for (k = 0; k < COLUMNS; k++) rows_of[k] = 0;
        if (!$value$plusargs("rows=%s", path)) path = "rows.txt";
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("model: error: cannot open %s", path);
            $finish_and_return(1);
        end
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %d %d %d %d %f %f\n", column_index, row_index, code_ofs,
                code_gain, code_test, charge_s, charge_d);
            if (count != 7) begin
                $display("model: error: %s: unreadable row (%0d fields)", path, count);
                $finish_and_return(1);
            end
            if (column_index < 0 || column_index >= COLUMNS || row_index < 0 || row_index >= ROWS
                    || row_index != rows_of[column_index]) begin
                $display("model: error: %s: column %0d row %0d out of order or range", path,
                    column_index, row_index);
                $finish_and_return(1);
            end
            row_ofs[column_index][row_index] = code_ofs;
            row_gain[column_index][row_index] = code_gain;
            row_test[column_index][row_index] = code_test;
            row_charge_s[column_index][row_index] = charge_s;
            row_charge_d[column_index][row_index] = charge_d;
            rows_of[column_index] = row_index + 1;
        end
        $fclose(file);
    endtask

    // codes of every column for one row; a column out of rows repeats its last
    task automatic set_codes(input integer row);
        integer last;
        for (k = 0; k < COLUMNS; k++) begin
            last = (row < rows_of[k]) ? row : rows_of[k] - 1;
            if (last >= 0) begin
                ofs[k] = row_ofs[k][last];
                gain[k] = row_gain[k][last];
                test[k] = row_test[k][last];
            end
        end
    endtask

    // parasitic current into each line, the opposite sign of light
    integer parasitic_row;
    real parasitic_s, parasitic_d;
    logic parasitic_on;

    task automatic set_lines(input integer row, input logic pixel_on);
        for (k = 0; k < COLUMNS; k++) begin
            line_s[k] = 0.0;
            line_d[k] = 0.0;
            if (pixel_on && row < rows_of[k]) begin
                line_s[k] = row_charge_s[k][row] * 1e-15 / (TRANSFER_NS * 1e-9);
                line_d[k] = row_charge_d[k][row] * 1e-15 / (TRANSFER_NS * 1e-9);
            end
            if (parasitic_on && row == parasitic_row) begin
                line_s[k] -= parasitic_s * 1e-9;
                line_d[k] -= parasitic_d * 1e-9;
            end
        end
    endtask

    integer rows_to_read;

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.80;
        if (!$value$plusargs("parasitic_row=%d", parasitic_row)) parasitic_row = -1;
        if (!$value$plusargs("parasitic_s_na=%f", parasitic_s)) parasitic_s = 0.0;
        if (!$value$plusargs("parasitic_d_na=%f", parasitic_d)) parasitic_d = 0.0;
        parasitic_on = 0;
        vss = 0.0;
        ibias = 5e-6;
        {ph_rst, ph_amp, ph_shr, ph_shs, ph_inj} = 5'b0;
        load();
        rows_to_read = 0;
        for (k = 0; k < COLUMNS; k++) begin
            if (rows_of[k] > rows_to_read) rows_to_read = rows_of[k];
            line_s[k] = 0.0;
            line_d[k] = 0.0;
        end
        set_codes(0);

        for (row = 0; row < rows_to_read; row++) begin
            ph_rst = 1;
            #200 ph_inj = 0;
            #100 set_codes(row);
            #200 ph_rst = 0;
            #50 ph_amp = 1;
            #50 ph_shr = 1;
            #1800 begin
                ph_shr = 0;
                parasitic_on = 1;
                set_lines(row, 0);
            end
            #100 begin
                ph_shs = 1;
                ph_inj = 1;
                set_lines(row, 1);
            end
            #(TRANSFER_NS) set_lines(row, 0);
            #(3000 - TRANSFER_NS) begin
                ph_shs = 0;
                parasitic_on = 0;
                set_lines(row, 0);
            end
            #3500;
            for (k = 0; k < COLUMNS; k++) begin
                if (row < rows_of[k]) begin
                    $display("vout %0d %0d %.6f", k, row,
                        1000.0 * ((sig_s[k] - sig_d[k]) - (rst_s[k] - rst_d[k])));
                end
            end
            #950 ph_amp = 0;
            #50;
        end
        $finish;
    end

endmodule
