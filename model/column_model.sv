// column_model.sv: real-number model of one readout column, from the finger to the code.
//
// The parameters are those of one corner, read from a file of `name value` lines (load); the model bench
// (measure/model.py) fits them from the blocks' own decks into $SIGNOFF_DIR/model.params. None has a
// default: a parameter file that misses one stops the simulation, and so does any call before a load.
//
//   sense node, at the sampling instant:   V(Cf)  = (VDDA*Cs - Qinj) / (Cf + Cs + Cp)
//   follower and mux, sampled by the DAC:  adc_in = fol_gain*V + fol_off
//   DAC top plate during trial b:          vtop - vcm = dac_att*(VDDA*sum(b_i*w_i) - adc_in)
//     (cells/sardac.sch: every unit, the dummy too, samples adc_in on its bottom plate while the top
//     plate sits at vcm; on trial b_i's units go to VDDA*b_i and the dummy to VSS, so w_i is bit i's
//     share of all 64 units, dummy included, and dac_att = C_units/(C_units + C_top_parasitic))
//   comparator (cells/column.spice: inp = vcm, inn = top):
//     cmp = 1 when cmp_sign*((vcm - vtop) - cmp_off) >= 0
//     cmp_sign = +1 when out rises with inp - inn; cmp_off = dac_att times the ADC's decision
//     threshold, input-referred, fitted from conversions of the drawn core near code edges: all that
//     moves a decision (the top switch's charge, the comparator's offset and kick) in one figure
//   SAR search (rtl/sar_ctrl.sv): MSB first, the bit on trial kept when cmp = 1; code = 63 - N.
//
// Units: volts, fF and fC (fF*V = fC).

package column_model_pkg;

    // --- parameters of one corner (names as in the file)
    real vdda_v;      // analog supply, V
    real cs_ff;       // sense-to-coupling-plate capacitor Cs, fF
    real cp_ff;       // the sense node's parasitic Cp, fF
    real qinj_fc;     // charge taken from the sense node by the read before sampling (switch injection, follower), fC
    real fol_gain;    // adc_in per volt of sense node, at the sampling instant (follower and mux)
    real fol_off_v;   // adc_in at a sense node of 0 V, extrapolated, V
    real dac_w[6];    // dac_w5..dac_w0: each bit's share of the DAC's 64 units (dummy included)
    real dac_att;     // top-plate attenuation: units' capacitance over the top plate's whole
    real cmp_off_v;   // decision offset, dac_att times the ADC's input-referred threshold, V
    real cmp_sign;    // +1: out = 1 when inp - inn is above the offset; -1: the reverse

    localparam int NPAR = 15;
    bit seen[NPAR];
    bit loaded = 0;

    // the index of a parameter's name, -1 when unknown
    function automatic int par_index(input string name);
        int i;
        for (i = 0; i < NPAR; i++) if (name == par_name(i)) return i;
        return -1;
    endfunction

    function automatic string par_name(input int i);
        string names[NPAR];
        names = '{"vdda_v", "cs_ff", "cp_ff", "qinj_fc", "fol_gain", "fol_off_v",
                  "dac_w5", "dac_w4", "dac_w3", "dac_w2", "dac_w1", "dac_w0",
                  "dac_att", "cmp_off_v", "cmp_sign"};
        if (i < 0 || i >= NPAR) return "?";
        return names[i];
    endfunction

    function automatic void set_par(input int i, input real v);
        case (i)
            0: vdda_v = v;     1: cs_ff = v;      2: cp_ff = v;
            3: qinj_fc = v;    4: fol_gain = v;   5: fol_off_v = v;
            6: dac_w[5] = v;   7: dac_w[4] = v;   8: dac_w[3] = v;
            9: dac_w[2] = v;   10: dac_w[1] = v;  11: dac_w[0] = v;
            12: dac_att = v;   13: cmp_off_v = v; 14: cmp_sign = v;
            default: ;
        endcase
    endfunction

    function automatic bit is_space(input byte c);
        return c == " " || c == "\t" || c == "\n" || c == "\r";
    endfunction

    // reads `name value` lines ('#' starts a comment); stops the run on a missing, unknown, repeated or
    // garbled one, or a value out of its range; returns the number of parameters read
    function automatic int load(input string path);
        int fd, n, count, i, lineno;
        string line, body, name, extra;
        real value;
        for (i = 0; i < NPAR; i++) seen[i] = 0;
        loaded = 0;
        count = 0;
        lineno = 0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "column_model: can't open parameter file '%s'", path);
        while (!$feof(fd)) begin
            line = "";
            n = $fgets(line, fd);
            if (n == 0) break;
            lineno++;
            // drop the comment and the line's end
            n = line.len();
            for (i = 0; i < line.len(); i++)
                if ((line[i] == "#" || line[i] == "\n" || line[i] == "\r") && i < n) n = i;
            body = "";
            if (n > 0) body = line.substr(0, n - 1);
            n = 0;
            for (i = 0; i < body.len(); i++) if (!is_space(body[i])) n++;
            if (n == 0) continue;
            name = "";
            extra = "";
            value = 0.0;
            n = $sscanf(body, "%s %f %s", name, value, extra);
            if (n != 2)
                $fatal(1, "column_model: %s line %0d is not `name value`: '%s'", path, lineno, body);
            i = par_index(name);
            if (i < 0) $fatal(1, "column_model: %s line %0d: unknown parameter '%s'", path, lineno, name);
            if (seen[i]) $fatal(1, "column_model: %s line %0d: '%s' given twice", path, lineno, name);
            if (value != value) $fatal(1, "column_model: %s line %0d: '%s' is not a number", path, lineno, name);
            set_par(i, value);
            seen[i] = 1;
            count++;
        end
        $fclose(fd);
        for (i = 0; i < NPAR; i++)
            if (!seen[i]) $fatal(1, "column_model: %s has no '%s'", path, par_name(i));
        if (vdda_v <= 0.0) $fatal(1, "column_model: vdda_v %g is not positive", vdda_v);
        if (cs_ff + cp_ff <= 0.0) $fatal(1, "column_model: cs_ff + cp_ff %g is not positive", cs_ff + cp_ff);
        if (dac_att <= 0.0) $fatal(1, "column_model: dac_att %g is not positive", dac_att);
        if (cmp_sign != 1.0 && cmp_sign != -1.0)
            $fatal(1, "column_model: cmp_sign %g is neither +1 nor -1", cmp_sign);
        loaded = 1;
        return count;
    endfunction

    function automatic void need_load();
        if (!loaded) $fatal(1, "column_model: no parameter file loaded (call column_model_pkg::load first)");
    endfunction

    // the sense node at the sampling instant, for a finger of cf_ff
    function automatic real v_sense(input real cf_ff);
        need_load();
        return (vdda_v*cs_ff - qinj_fc) / (cf_ff + cs_ff + cp_ff);
    endfunction

    // the voltage the DAC samples for a finger of cf_ff
    function automatic real adc_in(input real cf_ff);
        return fol_gain*v_sense(cf_ff) + fol_off_v;
    endfunction

    // the level of trial b: VDDA*sum(b_i*w_i)
    function automatic real level(input logic [5:0] b);
        real s;
        int i;
        need_load();
        s = 0.0;
        for (i = 0; i < 6; i++) if (b[i] === 1'b1) s += dac_w[i];
        return vdda_v*s;
    endfunction

    // the top plate against vcm during trial b, having sampled vin
    function automatic real vtop_vcm(input real vin, input logic [5:0] b);
        return dac_att*(level(b) - vin);
    endfunction

    // sar_ctrl's cmp: the comparator sees inp - inn = vcm - vtop
    function automatic bit decide(input real vin, input logic [5:0] b);
        real vdiff;
        vdiff = -vtop_vcm(vin, b) - cmp_off_v;
        return cmp_sign*vdiff >= 0.0;
    endfunction

    // the SAR search as rtl/sar_ctrl.sv does it: MSB first, the bit on trial kept when cmp = 1
    function automatic int n_search(input real vin);
        logic [5:0] b;
        int i;
        b = 6'd0;
        for (i = 5; i >= 0; i--) begin
            b[i] = 1'b1;
            if (!decide(vin, b)) b[i] = 1'b0;
        end
        return int'(b);
    endfunction

    function automatic int code(input real cf_ff);
        return 63 - n_search(adc_in(cf_ff));
    endfunction

endpackage
