"""Largest gate-source voltage of every 5 V device through a whole sequence of modes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts import driverdeck, measure, netlist  # noqa: E402

TOP_NODES = ("vhv vdd 0 out en drv rel keep run arm refon stb byp d5 d4 d3 d2 d1 d0 comp hv_ok "
             "guard por_n vdds").split()
STOP = 1000e-6


def sources(vhv):
    # ramp up asleep, wake, drive, VHV dip with MB on, release, cal cycle, sleep, ramp down
    low = vhv - 2.0
    return {
        "vhv": f"PWL(0 0 40u {vhv} 330u {vhv} 340u {low} 350u {low} 360u {vhv} "
               f"950u {vhv} 990u 0)",
        "en": "PWL(0 0 50u 0 50.005u {vdd} 880u {vdd} 880.005u 0)",
        "act": "PWL(0 0 70u 0 70.005u {vdd} 400u {vdd} 400.005u 0 640u 0 640.005u {vdd} "
               "870u {vdd} 870.005u 0)",
        "cal": "PWL(0 0 600u 0 600.005u {vdd} 880u {vdd} 880.005u 0)",
    }


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vhv = float(os.environ["SIGNOFF_VHV"])
    root = Path(__file__).resolve().parents[1]
    subckts = netlist.read_subckts(os.environ["SIGNOFF_NETLIST"],
                                   root / "spice" / "mintrip_analog.spice")
    devices = netlist.hv_devices(subckts, "mintrip_analog", "xdut", TOP_NODES)
    if not devices:
        raise netlist.NetlistError("no 5 V device found")
    nodes = sorted({n for _, terminals in devices for n in (terminals[k] for k in "dgs")
                    if n != "0"})

    case = driverdeck.Case("stress", vhv=vhv, variant=0, cpar_pf=5.0, code=32,
                           sources=sources(vhv), stop=STOP, saved=[f"v({n})" for n in nodes],
                           # no integral here: the largest Vgs read 4.5444 V with 0.5 us steps,
                           # 4.5454 V with 0.1 us and 4.5446 V with 0.02 us at tt
                           max_step="0.5u")
    waves = driverdeck.run(case, workdir, timeout=1800)

    worst, where, when = 0.0, "", 0.0
    over = []

    def wave(node):
        return np.asarray(waves[f"v({node})"]) if node != "0" else np.zeros_like(waves["time"])

    for name, terminals in devices:
        if any(terminals[k] != "0" and f"v({terminals[k]})" not in waves for k in "dgs"):
            raise measure.MeasureError(f"{name}: a terminal's waveform is missing")
        gate, drain, source = (wave(terminals[k]) for k in "gds")
        # an extracted netlist may name a device's source and drain the other way round
        vgs = measure.gate_source_v(terminals["type"], gate, drain, source)
        k = int(np.argmax(vgs))
        if vgs[k] > 5.0:
            over.append((float(vgs[k]), name, float(waves["time"][k])))
        if vgs[k] > worst:
            worst, where, when = float(vgs[k]), name, float(waves["time"][k])
    print(f"{len(devices)} devices, worst {where} at {when * 1e6:.1f} us", file=sys.stderr)
    for vgs, name, t in sorted(over, reverse=True):
        print(f"  {name}: {vgs:.2f} V at {t * 1e6:.1f} us", file=sys.stderr)
    print(f"vgs_max_v = {worst:.4f}")


if __name__ == "__main__":
    driverdeck.bench_main(main, "stress")
