// ------------------------------------------------------------------------------
// tb_agreement.sv -- first integrator model driven by a bitstream
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_agreement;

    // ---------------------------------------------------------------- timing, ns
    localparam real PERIOD     = 390.625;
    localparam real PHI1_RISE  = 2.0;
    localparam real PHI2_RISE  = 197.3125;
    localparam real PHASE_HIGH = 188.3;

    // ---------------------------------------------------------------- integrator
    logic phi1 = 1'b0;
    logic phi2 = 1'b0;
    logic rst  = 1'b0;
    logic d    = 1'b0;
    real  u_held = 0.0;
    real  x1;

    integrator1_model integrator (
        .phi1   (phi1),
        .phi2   (phi2),
        .rst    (rst),
        .d      (d),
        .zero   (1'b0),
        .u_held (u_held),
        .x1     (x1)
    );

    // ---------------------------------------------------------------- bitstream
    real  drive_u [$];
    logic drive_d [$];

    task automatic read_bits(input string path);
        int    fd, line_number, bit_value;
        string line, tail;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "tb_agreement: cannot open bits_file %s", path);
        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number++;
            if ($sscanf(line, "%f %d%s", value, bit_value, tail) == 2 && value - value == 0.0
                    && (bit_value == 0 || bit_value == 1)) begin
                drive_u.push_back(value);
                drive_d.push_back(bit_value[0]);
            end else if ($sscanf(line, "%s", tail) == 1) begin
                $fatal(1, "tb_agreement: %s line %0d is not \"u_held d\"", path, line_number);
            end
        end
        $fclose(fd);
        if (drive_u.size() == 0)
            $fatal(1, "tb_agreement: %s holds no phases", path);
    endtask

    // ---------------------------------------------------------------- run
    string bits_file = "";
    string out_file  = "";
    string text, tail;
    real   x1_start;
    real   start;
    int    out_fd;

    initial begin
        x1_start = 0.0;
        if ($value$plusargs("x1_start=%s", text))
            if ($sscanf(text, "%f%s", x1_start, tail) != 1 || !(x1_start - x1_start == 0.0))
                $fatal(1, "tb_agreement: +x1_start=%s is not a number", text);
        if (!$value$plusargs("bits_file=%s", bits_file) || bits_file == "")
            $fatal(1, "tb_agreement: +bits_file is required");
        if (!$value$plusargs("out_file=%s", out_file) || out_file == "")
            $fatal(1, "tb_agreement: +out_file is required");
        read_bits(bits_file);

        out_fd = $fopen(out_file, "w");
        if (out_fd == 0)
            $fatal(1, "tb_agreement: cannot write %s", out_file);
        integrator.x1 = x1_start;

        for (int phase = 0; phase <= drive_u.size(); phase++) begin
            start = (phase / 2) * PERIOD + (phase % 2 == 0 ? PHI1_RISE : PHI2_RISE);
            #(start - $realtime);
            if (phase > 0)
                $fdisplay(out_fd, "%0d %.9e", phase - 1, x1);
            if (phase == drive_u.size())
                break;

            u_held = drive_u[phase];
            d      = drive_d[phase];
            if (phase % 2 == 0) begin
                phi1 = 1'b1;
                #(start + PHASE_HIGH - $realtime) phi1 = 1'b0;
            end else begin
                phi2 = 1'b1;
                #(start + PHASE_HIGH - $realtime) phi2 = 1'b0;
            end
        end

        $fclose(out_fd);
        $display("agreement phases = %0d", drive_u.size());
        $finish;
    end

endmodule
