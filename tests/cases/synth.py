"""Self-made waveform tables for the measurement tests: the column's logic and analog signals drawn from a
known list of reads, written in the form that ngspice's wrdata gives (header line, one time column)."""
import numpy as np

PERIOD = 250e-9
STEP = 1e-9


def column_table(codes, volts, vdd=3.3, vddl=1.2, c0_first=625e-9, code_edge="done_rise",
                 power_w=(1e-4, 2e-5), stretch_read=None, dip=None):
    """A table of len(codes) back-to-back reads.

    codes, volts: each read's code and adc_in at its sampling instant (1.5T after c0).
    code_edge: 'done_rise' puts each new code on done's rise (as the logic does); 'done_fall' late.
    power_w: (from VDDA, from VDDL) in W, constant.
    stretch_read: index of a read made one cycle longer (its done comes at 9T).
    dip: (read, volts): that read's sense node falls to volts for 2 ns at its c2 rise; the sense nodes
         are at 0 V outside their read and at 0.5 VDDA from c0's fall to c2's rise.
    """
    n = len(codes)
    starts, dones = [], []
    t = c0_first
    for k in range(n):
        length = 9 if k == stretch_read else 8
        starts.append(t)
        dones.append(t + length * PERIOD)
        t += length * PERIOD
    t_end = dones[-1] + 1.5 * PERIOD
    time = np.arange(0.0, t_end, STEP)
    clk = np.where(((time - 125e-9) % PERIOD) < PERIOD / 2, vddl, 0.0) * (time >= 125e-9)
    done = np.zeros_like(time)
    samp = np.zeros_like(time)
    tsamp = np.zeros_like(time)
    adc = np.full_like(time, 0.2)
    bits = np.zeros((6, len(time)))
    plates = np.zeros((8, len(time)))
    for k in range(n):
        c0, td = starts[k], dones[k]
        done[(time >= td) & (time < td + PERIOD)] = vddl
        samp[(time >= c0) & (time < c0 + 2 * PERIOD)] = vddl
        tsamp[(time >= c0) & (time < c0 + 1.5 * PERIOD)] = vdd
        # adc_in settles to the read's level before the sampling instant, then moves on after it
        adc[(time >= c0 + 0.6 * PERIOD) & (time < c0 + 2 * PERIOD)] = volts[k]
        plates[k % 8, (time >= c0 + PERIOD / 2) & (time < c0 + 2 * PERIOD)] = vdd / 2
        if dip is not None and dip[0] == k:
            plates[k % 8, (time >= c0 + 2 * PERIOD) & (time < c0 + 2 * PERIOD + 2e-9)] = dip[1]
        change = td if code_edge == "done_rise" else td + PERIOD
        for bit in range(6):
            level = vddl if (codes[k] >> bit) & 1 else 0.0
            bits[bit, time >= change] = level
    i_vdda = np.full_like(time, -power_w[0] / vdd)
    i_vddl = np.full_like(time, -power_w[1] / vddl)
    columns = {"time": time, "v(clk)": clk, "v(done)": done}
    for bit in range(5, -1, -1):
        columns[f"v(code{bit})"] = bits[bit]
    columns.update({"v(samp_o)": samp, "v(xcol.xmac.tsamp_h)": tsamp, "v(xcol.xmac.adc_in)": adc,
                    "i(vdda)": i_vdda, "i(vddl)": i_vddl})
    columns.update({f"v(plate{row})": plates[row] for row in range(8)})
    return columns


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.10e")
    return path


def law_codes(c0=31.4, a=1250.0, b=20.0, cf=(0, 10, 20, 30, 40, 50, 60)):
    """Codes on the law code = b + a*(1/C0 - 1/(C0+Cf)), rounded: rise with Cf."""
    return [int(round(b + a * (1 / c0 - 1 / (c0 + x)))) for x in cf]
