// ============================================================================
// ponsig_model.sv    Real-number model of the Ponsig modulator
// ============================================================================
// Signals are in full-scale units, u = (INP - INN) / (VREFP - VREFN). The
// parameter file holds circuit values in volts, seconds and farads, one
// "name value" pair a line; an empty PARAMS runs the ideal loop.

module ponsig_model #(
    parameter PARAMS = ""
) (
    input  logic clk,
    input  real  u,
    output logic dout,
    output real  y1,
    output real  y2
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI        = 3.14159265358979;
    localparam int  FLICKER_SECTIONS = 5;

    // ------------------------------------------------------------------------
    // Parameters, ideal values
    // ------------------------------------------------------------------------
    real full_scale  = 0.5;        // VREFP - VREFN
    real period      = 62.5e-6;
    real settle_time = 30.0e-6;    // integrate phase left for settling

    real a1 = 0.25;
    real a2 = 0.5;
    real g  = 0.0064;
    real c1 = 8.0;
    real c2 = (1.0 - 0.0064 * 0.5) / (0.25 * 0.5);

    // OTA of each integrator; zero gain, tau, slew or noise means ideal
    real gain1 = 0.0,   gain2 = 0.0;       // DC gain, V/V
    real cp1   = 0.0,   cp2   = 0.0;       // virtual-ground parasitic over Ci
    real tau1  = 0.0,   tau2  = 0.0;       // closed-loop time constant, s
    real slew1 = 0.0,   slew2 = 0.0;       // differential slew rate, V/s
    real swing1 = 1.0e9, swing2 = 1.0e9;   // differential output limit, V
    real vos1  = 0.0,   vos2  = 0.0;       // raw input offset, V
    real white1 = 0.0,  white2 = 0.0;      // thermal density, V/sqrt(Hz)
    real flicker1 = 0.0, flicker2 = 0.0;   // 1/f coefficient, V^2

    // Sampled-charge noise; zero capacitance means noiseless
    real temp_k   = 300.0;
    real cs1      = 0.0;                   // per side, F
    real cg       = 0.0;
    real cs2      = 0.0;
    real csum     = 0.0;                   // summer node, per side

    // Comparator at the summer output
    real summer_gain = 1.0 / 17.0;         // summer node per unit of u, c1 y1, c2 y2
    real cmp_offset  = 0.0;                // V
    real cmp_hyst    = 0.0;                // V, full width

    int  chop_clocks = 1;                  // 1: fs/2, 4: fs/8
    int  seed        = 1;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    real x1 = 0.0, x2 = 0.0;               // charge states, no offset step
    real chop = 1.0;
    int  clock_count = 0;
    int  v_last = 1;
    real flicker_state [2][FLICKER_SECTIONS];

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    task automatic load(input string path);
        int    file, count;
        string name;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "ponsig_model: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2) $fatal(1, "ponsig_model: bad line in %s", path);
            if      (name == "full_scale")  full_scale  = value;
            else if (name == "period")      period      = value;
            else if (name == "settle_time") settle_time = value;
            else if (name == "a1")          a1          = value;
            else if (name == "a2")          a2          = value;
            else if (name == "g")           g           = value;
            else if (name == "c1")          c1          = value;
            else if (name == "c2")          c2          = value;
            else if (name == "gain1")       gain1       = value;
            else if (name == "gain2")       gain2       = value;
            else if (name == "cp1")         cp1         = value;
            else if (name == "cp2")         cp2         = value;
            else if (name == "tau1")        tau1        = value;
            else if (name == "tau2")        tau2        = value;
            else if (name == "slew1")       slew1       = value;
            else if (name == "slew2")       slew2       = value;
            else if (name == "swing1")      swing1      = value;
            else if (name == "swing2")      swing2      = value;
            else if (name == "vos1")        vos1        = value;
            else if (name == "vos2")        vos2        = value;
            else if (name == "white1")      white1      = value;
            else if (name == "white2")      white2      = value;
            else if (name == "flicker1")    flicker1    = value;
            else if (name == "flicker2")    flicker2    = value;
            else if (name == "temp_k")      temp_k      = value;
            else if (name == "cs1")         cs1         = value;
            else if (name == "cg")          cg          = value;
            else if (name == "cs2")         cs2         = value;
            else if (name == "csum")        csum        = value;
            else if (name == "summer_gain") summer_gain = value;
            else if (name == "cmp_offset")  cmp_offset  = value;
            else if (name == "cmp_hyst")    cmp_hyst    = value;
            else if (name == "chop_clocks") chop_clocks = int'(value);
            else if (name == "seed")        seed        = int'(value);
            else $fatal(1, "ponsig_model: unknown parameter %s", name);
        end
        $fclose(file);
    endtask

    // ------------------------------------------------------------------------
    // Noise sources
    // ------------------------------------------------------------------------
    function automatic real gauss();
        real first, second;
        first  = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        second = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    // kT/C of a differential pair of capacitors, referred to full scale
    function automatic real ktc(input real capacitance);
        if (capacitance <= 0.0) return 0.0;
        return $sqrt(2.0 * BOLTZMANN * temp_k / capacitance) / full_scale * gauss();
    endfunction

    // Thermal noise sampled through the loop's noise bandwidth 1/(4 tau)
    function automatic real thermal(input real density, input real tau);
        if (density <= 0.0 || tau <= 0.0) return 0.0;
        return density * $sqrt(1.0 / (4.0 * tau)) * gauss();
    endfunction

    // 1/f noise as first-order sections a decade apart, each of variance
    // flicker ln(10), which sums to flicker / f between the corners
    task automatic step_flicker(input int ota, input real coefficient, output real sum);
        real corner, rho;
        sum = 0.0;
        if (coefficient <= 0.0) return;
        for (int k = 0; k < FLICKER_SECTIONS; k++) begin
            corner = 0.5 * 10.0 ** k;
            rho    = $exp(-2.0 * PI * corner * period);
            flicker_state[ota][k] = rho * flicker_state[ota][k]
                + $sqrt((1.0 - rho * rho) * coefficient * $ln(10.0)) * gauss();
            sum += flicker_state[ota][k];
        end
    endtask

    // ------------------------------------------------------------------------
    // Integrator step: finite gain, slew, settling and swing
    // ------------------------------------------------------------------------
    // Charge conservation with finite gain A gives
    // x[n+1] (1 + (1 + a + cp)/A) = x[n] (1 + (1 + cp)/A) + a (input).
    function automatic real leak(input real a, input real cp, input real gain);
        if (gain <= 0.0) return 1.0;
        return (1.0 + (1.0 + cp) / gain) / (1.0 + (1.0 + a + cp) / gain);
    endfunction

    function automatic real weight(input real a, input real cp, input real gain);
        if (gain <= 0.0) return 1.0;
        return 1.0 / (1.0 + (1.0 + a + cp) / gain);
    endfunction

    // Error left of a step after slewing and then settling exponentially
    function automatic real unsettled(input real step, input real tau, input real slew);
        real size, linear, slewing;
        if (tau <= 0.0) return 0.0;
        size   = (step < 0.0) ? -step : step;
        linear = (slew > 0.0) ? slew * tau / full_scale : 1.0e300;
        if (size <= linear)
            return step * $exp(-settle_time / tau);
        slewing = size / linear * tau - tau;
        if (slewing >= settle_time)
            return step - ((step < 0.0) ? -1.0 : 1.0) * slew * settle_time / full_scale;
        return ((step < 0.0) ? -1.0 : 1.0) * linear * $exp(-(settle_time - slewing) / tau);
    endfunction

    function automatic real clip(input real value, input real limit);
        if (value > limit)  return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // Loop
    // ------------------------------------------------------------------------
    initial begin
        if (PARAMS != "") load(PARAMS);
        for (int k = 0; k < FLICKER_SECTIONS; k++) begin
            flicker_state[0][k] = 0.0;
            flicker_state[1][k] = 0.0;
        end
        dout = 1'b1;
        y1   = 0.0;
        y2   = 0.0;
    end

    // The comparator decides at the end of ph1 on the states that the summer
    // holds, then both integrators take their ph2 charge. Chop swaps early in
    // the next ph1, where the offset steps each output by k Vos.
    always @(negedge clk) begin : clock
        real sum, target1, target2, e1, e2, f1, f2, swing_fs1, swing_fs2;
        int  v;

        swing_fs1 = swing1 / full_scale;
        swing_fs2 = swing2 / full_scale;

        // Decision
        sum = u + c1 * y1 + c2 * y2;
        sum = sum + ktc(csum) / summer_gain
                  + (v_last * 0.5 * cmp_hyst - cmp_offset) / (summer_gain * full_scale);
        v = (sum >= 0.0) ? 1 : -1;
        dout   <= (v > 0);
        v_last  = v;

        // OTA input errors, inside the choppers
        step_flicker(0, flicker1, f1);
        step_flicker(1, flicker2, f2);
        e1 = chop * ((vos1 + f1) / full_scale + thermal(white1, tau1) / full_scale);
        e2 = chop * ((vos2 + f2) / full_scale + thermal(white2, tau2) / full_scale);

        // Integration in ph2
        target1 = leak(a1 + g, cp1, gain1) * x1
                + weight(a1 + g, cp1, gain1) * a1 * (u + ktc(cs1) - v - e1)
                - weight(a1 + g, cp1, gain1) * g * (y2 + ktc(cg));
        target2 = leak(a2, cp2, gain2) * x2
                + weight(a2, cp2, gain2) * a2 * (y1 + ktc(cs2) - e2);
        x1 = clip(target1 - unsettled(target1 - x1, tau1, slew1), swing_fs1);
        x2 = clip(target2 - unsettled(target2 - x2, tau2, slew2), swing_fs2);

        // Chop swap and the outputs that the next ph1 samples
        clock_count++;
        if (clock_count % chop_clocks == 0) chop = -chop;
        y1 = clip(x1 + (1.0 + cp1) * chop * vos1 / full_scale, swing_fs1);
        y2 = clip(x2 + (1.0 + cp2) * chop * vos2 / full_scale, swing_fs2);
    end

endmodule
