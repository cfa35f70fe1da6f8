import os

from measure.reads import NAMES, reads
from measure.waves import env_float, load, report, run


def figures(data, vdd, vddl):
    (one,) = reads(data, vdd, vddl, 1)
    return {"code": one.code, "vsample": one.vsample}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = load(os.path.join(folder, "mismatch.dat"), NAMES)
    report(figures(data, env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VDDL")))


if __name__ == "__main__":
    run(main)
