// ============================================================================
// channel_model.sv -- real-number model of buffers, ladder and ring
// ============================================================================

`timescale 1ns / 1fs

// Parameters come from the block runs of one corner, in a file named by the
// plusarg +parameters=PATH, one name and its values a line:
//
//   vdd           V
//   input_gain    vin - VDD/2 against bridge - VDD/2
//   input_offset  V, vin at bridge = VDD/2, less VDD/2
//   level_tap     V, ideal divider tap
//   level_offset  V, vls - level_tap at vin = VDD/2
//   level_slope   vls against vin
//   jitter_stage  s rms a stage delay
//   knot          u (vin - vls, V), then the 16 edge spacings (s)
//
// Eight knots are read, in rising u. +seed=N sets the jitter's seed.
module channel_model #(
    parameter int SEED = 1
) (
    input  logic       clk,
    input  real        bridge,
    output logic [9:0] total,
    output real        frequency
);

    localparam int KNOTS  = 8;
    localparam int PHASES = 16;

    real vdd;
    real input_gain;
    real input_offset;
    real level_tap;
    real level_offset;
    real level_slope;
    real jitter_stage;
    real knot_u [KNOTS];
    real knot_spacing [KNOTS][PHASES];
    real knot_slope [KNOTS][PHASES];

    real cycles;
    int  seed = SEED;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    initial begin : load
        string path;
        logic [8*16-1:0] name;
        int    file;
        int    knot;
        int    found;
        real   value;
        if (!$value$plusargs("parameters=%s", path)) begin
            $display("channel_model: no +parameters=PATH");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("channel_model: cannot open %s", path);
            $fatal(1);
        end
        if ($value$plusargs("seed=%d", found))
            seed = found;
        knot = 0;
        while ($fscanf(file, "%s", name) == 1) begin
            found = 1;
            case (name)
                "vdd":          found = $fscanf(file, "%f", vdd);
                "input_gain":   found = $fscanf(file, "%f", input_gain);
                "input_offset": found = $fscanf(file, "%f", input_offset);
                "level_tap":    found = $fscanf(file, "%f", level_tap);
                "level_offset": found = $fscanf(file, "%f", level_offset);
                "level_slope":  found = $fscanf(file, "%f", level_slope);
                "jitter_stage": found = $fscanf(file, "%f", jitter_stage);
                "knot": begin
                    if (knot >= KNOTS) begin
                        $display("channel_model: more than %0d knots in %s", KNOTS, path);
                        $fatal(1);
                    end
                    found = $fscanf(file, "%f", value);
                    knot_u[knot] = value;
                    for (int k = 0; k < PHASES; k++) begin
                        found = found & $fscanf(file, "%f", value);
                        knot_spacing[knot][k] = value;
                    end
                    knot++;
                end
                default: begin
                    $display("channel_model: unknown name '%s' in %s", name, path);
                    $fatal(1);
                end
            endcase
            if (found != 1) begin
                $display("channel_model: bad value after '%s' in %s", name, path);
                $fatal(1);
            end
        end
        $fclose(file);
        if (knot != KNOTS) begin
            $display("channel_model: %0d knots in %s, %0d needed", knot, path, KNOTS);
            $fatal(1);
        end
        for (int i = 1; i < KNOTS; i++)
            if (knot_u[i] <= knot_u[i - 1]) begin
                $display("channel_model: knots must rise in u");
                $fatal(1);
            end
        for (int k = 0; k < PHASES; k++)
            for (int i = 0; i < KNOTS; i++)
                knot_slope[i][k] = slope_at(i, k);
    end

    // ------------------------------------------------------------------------
    // Buffers and ladder input
    // ------------------------------------------------------------------------

    function automatic real input_buffer(real midpoint);
        return vdd / 2.0 + input_offset + input_gain * (midpoint - vdd / 2.0);
    endfunction

    function automatic real level_buffer(real vin);
        return level_tap + level_offset + level_slope * (vin - vdd / 2.0);
    endfunction

    // ladder drive u = vin - vls, which sets every stage's control
    function automatic real drive(real midpoint);
        real vin;
        vin = input_buffer(midpoint);
        return vin - level_buffer(vin);
    endfunction

    // ------------------------------------------------------------------------
    // Edge spacings: piecewise cubic Hermite through the knots
    // ------------------------------------------------------------------------

    // Knot slope of spacing k from the parabola through the knot and its two
    // neighbours (at an end, through the end three), so a quadratic spacing
    // law is reproduced exactly.
    function automatic real slope_at(int i, int k);
        int  left;
        real h0, h1, d0, d1;
        left = (i == 0) ? 0 : (i == KNOTS - 1) ? KNOTS - 3 : i - 1;
        h0 = knot_u[left + 1] - knot_u[left];
        h1 = knot_u[left + 2] - knot_u[left + 1];
        d0 = (knot_spacing[left + 1][k] - knot_spacing[left][k]) / h0;
        d1 = (knot_spacing[left + 2][k] - knot_spacing[left + 1][k]) / h1;
        if (i == 0)
            return ((2.0 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
        else if (i == KNOTS - 1)
            return ((2.0 * h1 + h0) * d1 - h1 * d0) / (h0 + h1);
        else
            return (h1 * d0 + h0 * d1) / (h0 + h1);
    endfunction

    // Beyond the end knots the end slope carries on as a straight line
    function automatic real spacing(real u, int k);
        int  i;
        real h, t;
        if (u <= knot_u[0])
            return knot_spacing[0][k] + knot_slope[0][k] * (u - knot_u[0]);
        if (u >= knot_u[KNOTS - 1])
            return knot_spacing[KNOTS - 1][k] + knot_slope[KNOTS - 1][k] * (u - knot_u[KNOTS - 1]);
        i = 0;
        while (u > knot_u[i + 1])
            i++;
        h = knot_u[i + 1] - knot_u[i];
        t = (u - knot_u[i]) / h;
        return (2.0 * t * t * t - 3.0 * t * t + 1.0) * knot_spacing[i][k]
             + (t * t * t - 2.0 * t * t + t) * h * knot_slope[i][k]
             + (-2.0 * t * t * t + 3.0 * t * t) * knot_spacing[i + 1][k]
             + (t * t * t - t * t) * h * knot_slope[i + 1][k];
    endfunction

    function automatic real period_at(real u);
        real sum;
        sum = 0.0;
        for (int k = 0; k < PHASES; k++)
            sum += spacing(u, k);
        return sum;
    endfunction

    // ring frequency in Hz at a bridge midpoint in V
    function automatic real frequency_at(real midpoint);
        return 1.0 / period_at(drive(midpoint));
    endfunction

    // ------------------------------------------------------------------------
    // Phase sampler and decoder
    // ------------------------------------------------------------------------

    real spacings [PHASES];
    real period;

    // Sixteenths seen at a phase fraction of the present spacings: p(k) has
    // risen once the fraction passes the spacings from p0 up to it.
    function automatic int fine_at(real fraction);
        real boundary;
        int  fine;
        boundary = 0.0;
        fine = 0;
        for (int k = 1; k < PHASES; k++) begin
            boundary += spacings[k - 1] / period;
            if (fraction >= boundary)
                fine = k;
        end
        return fine;
    endfunction

    // ------------------------------------------------------------------------
    // Phase integration over each clock
    // ------------------------------------------------------------------------

    // The bridge midpoint is taken as held over the clock. The jitter is a
    // random walk, each stage delay adding jitter_stage.
    real clock_period;
    real last_edge;
    real u;
    real edges;
    real step;
    int  whole;

    initial begin
        cycles    = 0.0;
        last_edge = -1.0;
        total     = '0;
        frequency = 0.0;
    end

    always @(posedge clk) begin
        u = drive(bridge);
        period = 0.0;
        for (int k = 0; k < PHASES; k++) begin
            spacings[k] = spacing(u, k);
            period += spacings[k];
        end
        frequency = 1.0 / period;
        if (last_edge >= 0.0) begin
            clock_period = ($realtime - last_edge) * 1.0e-9;
            edges = PHASES * clock_period * frequency;
            step = clock_period * frequency
                 + jitter_stage * $sqrt(edges) * frequency * $dist_normal(seed, 0, 1000000) / 1.0e6;
            cycles += step;
        end
        last_edge = $realtime;

        // 64 turns make 1024 sixteenths, so the total wraps there
        while (cycles >= 64.0)
            cycles -= 64.0;
        whole = $rtoi($floor(cycles));
        total <= 10'(PHASES * whole + fine_at(cycles - whole));
    end

endmodule
