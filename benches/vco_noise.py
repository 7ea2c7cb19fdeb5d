#!/usr/bin/env python3
# VCO phase noise at 1 MHz offset, a Leeson estimate from .ac and .noise runs
#
# This is an estimate, not a periodic noise analysis. We take the tank's
# parallel loss and loaded Q from an AC run with the tail off, the noise factor
# from the noise current across the tank at the DC operating point against the
# tank's own, and the carrier from a transient. Device noise at the operating
# point overstates a switching pair, so F reads high. The tank's own noise
# reads about 5% under 4kT/Rp, most likely because the varactor model's series
# resistance is a behavioural element without noise.
import math
import os
import sys

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bands import BAND_BITS, TESTBENCH, run_deck  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
CODE = 7


def control_block(vmid):
    bits = [(CODE >> bit) & 1 for bit in range(4)]
    lines = [".control", "save v(tank_p) v(tank_n)"]
    lines += [f"alterparam b{bit}={value}" for bit, value in enumerate(bits)]
    lines += [
        f"alterparam vc={vmid:.4f}",
        "reset",

        # carrier frequency and differential amplitude
        "tran 5p 30n 0 5p",
        "let vd = v(tank_p) - v(tank_n)",
        "meas tran tstart when vd=0 rise=30",
        "meas tran tstop when vd=0 rise=60",
        "meas tran vdpeak max vd from=tstart to=tstop",
        "let f0 = 30 / (tstop - tstart)",
        "echo carrier $&f0 $&vdpeak",
        "set carrier = $&f0",
        "destroy all",

        # noise current across the tank at the operating point
        "noise v(tank_p, tank_n) iin lin 1 $carrier $carrier",
        "let current = inoise_spectrum",
        "echo active $&current",
        "destroy all",

        # tank alone with the tail off
        "alterparam tail=0",
        "reset",
        "ac lin 1401 1.9e9 3.3e9",
        "let zd = mag(v(tank_p) - v(tank_n))",
        "wrdata tank_z.txt zd",
        "meas ac fpeak max_at zd",
        "noise v(tank_p, tank_n) iin lin 1 $&fpeak $&fpeak",
        "let current = inoise_spectrum",
        "echo passive $&current",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def read_value(log, key, count):
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == key and len(fields) == count + 1:
            return [float(field) for field in fields[1:]]
    sys.exit(f"no '{key}' line in the noise log")


def tank_from_sweep(path):
    data = np.loadtxt(path)
    freq, z = data[:, 0], data[:, 1]
    peak = int(np.argmax(z))
    if peak == 0 or peak == len(z) - 1:
        sys.exit("tank peak lies at the edge of the sweep")
    half = z[peak] / math.sqrt(2)
    below = np.interp(half, z[:peak + 1], freq[:peak + 1])
    above = np.interp(half, z[peak:][::-1], freq[peak:][::-1])
    return freq[peak], z[peak], freq[peak] / (above - below)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    init = os.path.join(folder, ".spiceinit")
    if not os.path.exists(init):
        with open(init, "w") as handle:
            handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    bench = TESTBENCH.format(band_bits=BAND_BITS)

    text = "\n".join([
        "VCO noise estimate",
        f".include {header}",
        f".include {netlist}",
        bench,
        "* differential test current for .noise, zero in every other run",
        "iin tank_n tank_p dc 0 ac 1",
        control_block(vdd / 2),
    ])
    log = run_deck(folder, "vco_noise", text)
    if "Error" in log:
        sys.exit("ngspice reported an error, see vco_noise.log")
    f0, vd_peak = read_value(log, "carrier", 2)
    i_active = read_value(log, "active", 1)[0]
    i_passive = read_value(log, "passive", 1)[0]
    f_tank, r_parallel, q_loaded = tank_from_sweep(os.path.join(folder, "tank_z.txt"))

    # The tank-only noise current must match 4kT/Rp of the measured tank.
    i_hand = math.sqrt(4 * BOLTZMANN * kelvin / r_parallel)
    noise_factor = (i_active / i_passive) ** 2
    signal_power = vd_peak ** 2 / (2 * r_parallel)
    spread = 1 + (f0 / (2 * q_loaded * OFFSET_HZ)) ** 2
    phase_noise = 10 * math.log10(2 * noise_factor * BOLTZMANN * kelvin / signal_power * spread)

    print(f"f0_ghz = {f0 / 1e9:.4f}")
    print(f"tank_rp_ohm = {r_parallel:.1f}")
    print(f"tank_q = {q_loaded:.2f}")
    print(f"tank_noise_pa = {i_passive * 1e12:.3f}")
    print(f"tank_noise_hand_pa = {i_hand * 1e12:.3f}")
    print(f"noise_factor = {noise_factor:.2f}")
    print(f"diff_amplitude_v = {vd_peak:.3f}")
    print(f"pn_1mhz_dbc = {phase_noise:.1f}")


if __name__ == "__main__":
    main()
