"""Whole-converter bench that starts from a bad state: the first code after reset, with the MDAC's outputs
at the rails and the OTA's boost and common-mode feedback nodes charged.

Run by signoff as a command bench, once for each speed: python3 -m timvra.restart
"""

import os
import resource
import sys
from pathlib import Path

from timvra import converter, measure, ngspice
from timvra.ngspice import flatten

ROOT = Path(__file__).resolve().parent.parent
CODE = 68
# Each node's forced level as a fraction of the supply. The outputs sit at opposite rails with the
# summing nodes below the input pair's range, the boost is fully on for both polarities, and the
# CMFB's control and its switched plates are charged away from their balance point.
BAD_STATE = {
    "xdut.outp": 1.0,
    "xdut.outn": 0.0,
    "xdut.xmdac.sum_p": 0.0,
    "xdut.xmdac.sum_n": 0.0,
    "xdut.xmdac.xota.v1n": 0.0,
    "xdut.xmdac.xota.v1p": 1.0,
    "xdut.xmdac.xota.difa": 1.0,
    "xdut.xmdac.xota.difb": 1.0,
    "xdut.xmdac.xota.ctrl": 0.0,
    "xdut.xmdac.xota.crpo": 1.0,
    "xdut.xmdac.xota.crno": 0.0,
    "xdut.xmdac.xota.crpc": 0.0,
    "xdut.xmdac.xota.crnc": 1.0,
}


def initial_lines(vdd):
    # .ic without uic: the operating point is solved with these nodes held, then they are let go
    return ["* start from a bad state"] + [f".ic v({node})={level * vdd:.4g}" for node, level in BAD_STATE.items()]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    speed = int(float(os.environ["SIGNOFF_SPEED"]))
    conversions = [(converter.FAST if speed else converter.SLOW, CODE)]
    top = folder / "timvra_flat.spice"
    top.write_text(converter.link_cosim(flatten(ROOT / "spice" / "timvra.spice"), folder))
    text = converter.deck("restart", vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], top,
                          conversions=conversions, initial=initial_lines(vdd))
    (folder / "restart.sp").write_text(text)
    if ngspice.run(folder, "restart.sp", "restart.log") is None:
        return 1

    data = measure.read_wrdata(folder / "converter.txt")
    bits = [data[f"v(code{bit})"] for bit in range(8)]
    _, codes = measure.codes_from_bus(data["time"], bits, data["v(valid)"], vdd, offset=converter.FAST[0] / 4)
    if len(codes) != 1:
        raise measure.MeasurementError(f"{len(codes)} codes for one conversion")
    vin = converter.input_volts([CODE])[0]
    print(f"code = {codes[0]}")
    print(f"vin_mv = {vin * 1e3:.3f}")
    print(f"restart_error_lsb = {abs(codes[0] - measure.ideal_code(vin)):.6g}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
