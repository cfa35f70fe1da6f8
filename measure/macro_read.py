"""Figures of the column macro's two reads (benches/macro_read.sp): read 0 a 0 fF pixel on row 0, read 1 a
60 fF pixel on row 31, each code against the voltage that the macro's ADC core sampled.

Each read is found as the column's and the ADC core's reads are (measure/reads.py): c0 at samp's rise, the
sampling instant at the fall of tsamp's shifter output through VDDA/2, vsample = adc_in at that instant, the
code inside the done pulse. The ideal code is adc_read's: 63 - floor(vsample/LSB), LSB = VDDA/64.

    conv_error{k}_lsb = |code{k} - ideal{k}|,  conv_error_lsb = the larger of the two
    span_codes = code1 - code0 (the 60 fF read less the 0 fF read; negative if the codes run backwards)
    dv_lsb = (vsample0 - vsample1)/LSB (how far apart the two reads put adc_in)
"""
import os

from measure.reads import ADC_IN, TSAMP, ideal_code, reads
from measure.waves import env_float, load, report, run

READS = 2
# the vectors of macro_read.dat: the macro's labelled nets under its instance xmac
MACRO_TSAMP = "v(xmac.tsamp_h)"
MACRO_ADC_IN = "v(xmac.adc_in)"
NAMES = ["v(clk)", "v(done)", *[f"v(code{bit})" for bit in range(5, -1, -1)], "v(samp_o)", MACRO_TSAMP,
         MACRO_ADC_IN]


def conversions(data, vdd, vddl):
    """The bench's two reads (measure/reads.py's Read), found as the column's reads are, on this bench's names."""
    view = dict(data)
    view[TSAMP], view[ADC_IN] = data[MACRO_TSAMP], data[MACRO_ADC_IN]
    return reads(view, vdd, vddl, READS)


def figures(data, vdd, vddl):
    found = conversions(data, vdd, vddl)
    out = {}
    errors = []
    for k, one in enumerate(found):
        ideal = ideal_code(one.vsample, vdd)
        errors.append(abs(one.code - ideal))
        out.update({f"code{k}": one.code, f"vsample{k}": one.vsample, f"ideal{k}": ideal,
                    f"conv_error{k}_lsb": errors[-1]})
    out["conv_error_lsb"] = max(errors)
    out["span_codes"] = found[1].code - found[0].code
    out["dv_lsb"] = (found[0].vsample - found[1].vsample) / (vdd / 64)
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = load(os.path.join(folder, "macro_read.dat"), NAMES)
    report(figures(data, env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VDDL")))


if __name__ == "__main__":
    run(main)
