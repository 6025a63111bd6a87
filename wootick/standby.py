import argparse
import re
import sys
from pathlib import Path

from wootick import tuning
from wootick.loop import BLOCKS, PLL_PORTS, ROOT
from wootick.ngspice import BenchError, cpu_seconds, environment, run_ngspice
from wootick.osc import read_netlist

# the logic's presets at reset, where the disabled loop rests
BAND = 3
CODE = 512
DIVIDE_SELECT = 1
STROBE_BLOCKS = ("line_dac", "line", "detector")
# the whole pll, with the strobe, and no line_input, which stands for the line only in the loop's benches
CELLS = {"bias", "band", "dac", "ring", "buffer", "divider", "bbpd", "line_dac", "delay_line", "line_detector"}
SUPPLIES = (*BLOCKS, *STROBE_BLOCKS)
STROBE_PORTS = ["r0", "r1", *[f"c{index}" for index in range(10)]]
# the strobe's range and code as the disabled strobe logic shows them
STROBE_LEVELS = {"r0": 1, "r1": 0, **{f"c{index}": 1 for index in range(10)}}
# a disabled chain leaves nbias and vring at their leakage levels, far below these
OFF_NBIAS_V = 0.05
OFF_VRING_V = 0.05
NBIAS = "v(xpll.xloop.nbias)"
VBP = "v(xpll.xloop.vbp)"
VRING = "v(xpll.xloop.vring)"
READS = [*(f"i(vsupply_{block})" for block in SUPPLIES), NBIAS, VBP, VRING]


def standby_deck(env, folder, name):
    """The whole pll with en low and fast high, as the logic drives it while control.enable is low."""
    vdd = float(env["SIGNOFF_VDD"])
    levels = tuning.decode(BAND, CODE, DIVIDE_SELECT)
    lines = [f"* wootick standby, {name}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'spice/pll.sp'}",
             f".include {tuning.KIT}", "",
             *[f"vsupply_{block} vdd_{block} 0 {vdd}" for block in SUPPLIES],
             f"vtreesupply vdd_tree 0 {vdd}", f"vpinsupply vdd_pin 0 {vdd}", "",
             "* disabled, bypass closed, reference held low",
             "ven en 0 0", f"vfast fast 0 {vdd}", "vref ref 0 0", ""]
    lines += [f"v{net} {net} 0 {vdd if levels[net] else 0}" for net in PLL_PORTS]
    lines += [f"v{net} {net} 0 {vdd if STROBE_LEVELS[net] else 0}" for net in STROBE_PORTS]
    lines += ["", "* loads as in the loop deck",
              "xtree clk_out vdd_tree 0 tree_in BUFx12f_ASAP7_75t_L", "ctree tree_in 0 5f",
              "xhalfpin half vdd_pin 0 half_pin BUFx8_ASAP7_75t_L",
              "xpll " + " ".join(f"vdd_{block}" for block in SUPPLIES)
              + " 0 en fast ref early div divb half clk_out " + " ".join(PLL_PORTS + STROBE_PORTS)
              + " late far over clk_i clk_q pll", "",
              # the buffer's self-biased stages sit at their trip points with the ring stopped, and the line dac
              # carries no current with the bias off, so vline floats toward vdd. newton found no operating point of
              # the whole pll until both were led there
              f".nodeset v(xpll.xloop.xbuffer.x2)={vdd} v(xpll.xloop.xbuffer.y2)=0 v(xpll.xloop.xbuffer.x3)=0 "
              f"v(xpll.xloop.xbuffer.y3)={vdd} v(xpll.vline)={vdd}",
              # the divider's and detector's dynamic nodes float at the operating point without a shunt
              ".options rshunt=1e9", ".control", "op", "print " + " ".join(READS), ".endc", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_op(text, path):
    values = {}
    for name in READS:
        found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"{path} printed {len(found)} values of {name}, expected one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{path} printed a garbled {name}: {found[0]}") from None
    return values


def standby_power(values, vdd):
    """Supply power of the ip's blocks (W), each block's share, after checking that the chain is off."""
    if values[NBIAS] > OFF_NBIAS_V or values[VRING] > OFF_VRING_V:
        raise BenchError(f"the chain is not off with en low: nbias {values[NBIAS]:.4f} V, vring {values[VRING]:.4f} V")
    shares = {block: -values[f"i(vsupply_{block})"] * vdd for block in SUPPLIES}
    return sum(shares.values()), shares


def main():
    argparse.ArgumentParser(prog="wootick.standby").parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    env = environment(("SIGNOFF_TEMP",))
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    read_netlist(env["SIGNOFF_NETLIST"], CELLS)
    print(f"corner {env['SIGNOFF_CORNER']}, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C, schematic")

    path = standby_deck(env, folder, "standby")
    values = read_op(run_ngspice(path, folder / "standby.log"), path)
    total, shares = standby_power(values, vdd)
    print(f"en low, fast high: nbias {values[NBIAS] * 1e3:.2f} mV, vbp {values[VBP]:.4f} V, "
          f"vring {values[VRING] * 1e3:.2f} mV")
    print("supply power by block (uW): " + ", ".join(f"{block} {power * 1e6:.2f}" for block, power in shares.items()))
    print("the reference held low; the logic's own power on its running reference clock is not in this figure")
    print(f"standby_power_mw = {total * 1e3:.5f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, tuning.TuningError, OSError) as problem:
        print(f"standby bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
