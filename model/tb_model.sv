// ------------------------------------------------------------------------------
// tb_model.sv -- run bench for the modulator model
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_model;

    // ---------------------------------------------------------------- timing, ns
    localparam real PERIOD     = 390.625;
    localparam real PHI1_RISE  = 2.0;
    localparam real PHI2_RISE  = 197.3125;
    localparam real PHASE_HIGH = 188.3;
    localparam real PI         = 3.141592653589793;

    // ---------------------------------------------------------------- plusargs
    int    samples       = 65536;
    int    reset_samples = 32;
    int    cal_short_arg = 0;
    int    trim_arg      = 16;
    int    trim_half_arg = 0;
    int    cmp_levels    = 2;
    real   amp           = 0.3;
    real   freq          = 2109.375;
    real   phase_deg     = 0.0;
    real   dc            = 0.0;
    string noise_file    = "";
    string input_file    = "";
    string out_file      = "";

    function automatic real real_arg(input string name, input real fallback);
        string text, tail;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            return fallback;
        if ($sscanf(text, "%f%s", value, tail) != 1 || !(value - value == 0.0))
            $fatal(1, "tb_model: +%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic int int_arg(input string name, input int fallback, input int low, input int high);
        string text, tail;
        int    value;
        if (!$value$plusargs({name, "=%s"}, text))
            return fallback;
        if ($sscanf(text, "%d%s", value, tail) != 1 || value < low || value > high)
            $fatal(1, "tb_model: +%s=%s is not an integer in %0d..%0d", name, text, low, high);
        return value;
    endfunction

    // ---------------------------------------------------------------- model
    logic       phi1 = 1'b0;
    logic       phi2 = 1'b0;
    logic       rst  = 1'b0;
    logic       cal_short = 1'b0;
    logic       trim_half = 1'b0;
    logic [4:0] trim = 5'd16;
    real        vin    = 0.0;
    real        vnoise = 0.0;
    logic       bit1, bit2, zero1, zero2;
    real        x1, r;

    becnotch_model dut (
        .phi1      (phi1),
        .phi2      (phi2),
        .rst       (rst),
        .cal_short (cal_short),
        .trim_half (trim_half),
        .trim      (trim),
        .vin       (vin),
        .vnoise    (vnoise),
        .bit1      (bit1),
        .bit2      (bit2),
        .zero1     (zero1),
        .zero2     (zero2),
        .x1        (x1),
        .r         (r)
    );

    // ---------------------------------------------------------------- sample files
    // one value a phase after reset, for the input noise or for the input itself
    real noise [];
    real input_values [];

    task automatic read_values(input string path, inout real values []);
        int    fd, count, line_number;
        string line;
        real   value;
        string tail;

        values = new[samples];
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "tb_model: cannot open %s", path);
        line_number = 0;
        count = 0;
        while (count < samples && $fgets(line, fd)) begin
            line_number++;
            if ($sscanf(line, "%f%s", value, tail) == 1 && value - value == 0.0) begin
                values[count] = value;
                count++;
            end else if ($sscanf(line, "%s", tail) == 1) begin
                $fatal(1, "tb_model: %s line %0d is not a number", path, line_number);
            end
        end
        $fclose(fd);
        if (count < samples)
            $fatal(1, "tb_model: %s holds %0d values for %0d samples", path, count, samples);
    endtask

    // ---------------------------------------------------------------- run
    int  out_fd;
    int  phase;
    int  written;
    real start, t_end;

    // the decision is written as the number of comparators tripped
    task automatic write_sample(input int p);
        logic decision, middle;
        int   code;
        decision = (p % 2 == 0) ? bit1 : bit2;
        middle   = (p % 2 == 0) ? zero1 : zero2;
        code     = cmp_levels == 3 ? (decision ? 2 : int'(middle)) : int'(decision);
        $fdisplay(out_fd, "%0d %0d %.9e %.9e", p - reset_samples, code, x1, r);
        written++;
    endtask

    initial begin
        samples       = int_arg("samples", 65536, 1, 1 << 30);
        reset_samples = int_arg("reset_samples", 32, 0, 1 << 30);
        cal_short_arg = int_arg("cal_short", 0, 0, 1);
        trim_arg      = int_arg("trim", 16, 0, 31);
        trim_half_arg = int_arg("trim_half", 0, 0, 1);
        cmp_levels    = int_arg("cmp_levels", 2, 2, 3);
        amp           = real_arg("amp", 0.3);
        freq          = real_arg("freq", 2109.375);
        phase_deg     = real_arg("phase_deg", 0.0);
        dc            = real_arg("dc", 0.0);
        if (!$value$plusargs("out_file=%s", out_file) || out_file == "")
            $fatal(1, "tb_model: +out_file is required");
        if ($value$plusargs("noise_file=%s", noise_file))
            read_values(noise_file, noise);
        if ($value$plusargs("input_file=%s", input_file))
            read_values(input_file, input_values);

        cal_short = cal_short_arg[0];
        trim      = trim_arg[4:0];
        trim_half = trim_half_arg[0];

        out_fd = $fopen(out_file, "w");
        if (out_fd == 0)
            $fatal(1, "tb_model: cannot write %s", out_file);
        written = 0;

        for (phase = 0; phase < reset_samples + samples; phase++) begin
            start = (phase / 2) * PERIOD + (phase % 2 == 0 ? PHI1_RISE : PHI2_RISE);
            #(start - $realtime);

            // outputs of the previous phase are steady by the next rising edge
            if (phase > reset_samples)
                write_sample(phase - 1);

            // vin takes the nominal end of phase, because the 1 ps grid
            // moves every phi2 edge by half a picosecond
            t_end  = (PHI1_RISE + PHASE_HIGH + phase * PERIOD / 2.0) * 1e-9;
            vin    = dc + amp * $sin(2.0 * PI * freq * t_end + phase_deg * PI / 180.0);
            if (input_values.size() > 0)
                vin = phase >= reset_samples ? input_values[phase - reset_samples] : 0.0;
            vnoise = (noise.size() > 0 && phase >= reset_samples) ? noise[phase - reset_samples] : 0.0;
            rst    = phase < reset_samples;

            if (phase % 2 == 0) begin
                phi1 = 1'b1;
                #(start + PHASE_HIGH - $realtime) phi1 = 1'b0;
            end else begin
                phi2 = 1'b1;
                #(start + PHASE_HIGH - $realtime) phi2 = 1'b0;
            end
        end

        #(PERIOD / 2.0 - PHASE_HIGH);
        write_sample(reset_samples + samples - 1);
        $fclose(out_fd);
        $display("model samples = %0d", written);
        $finish;
    end

endmodule
