#!/usr/bin/env python3
import os
import re
import subprocess
import sys

# RESIDUE LEVELS
# differential volts at the amplifier input; the stage-2 range budget is +-44 mV
LEVELS = [-0.044, -0.033, -0.022, -0.011, 0.0, 0.011, 0.022, 0.033, 0.044]
CENTRE = [-0.011, 0.0, 0.011]
EXTREME = 0.044
PERIOD = 100e-9
BIT = 6.25e-9
LSB = 1.8 * 0.9 / 1024
FS2_CODES = 128
MAX_STEP = 0.1e-9


def fit_line(x, y):
    if len(x) != len(y) or len(x) < 2:
        raise ValueError("need two or more points of equal count")
    n = len(x)
    mx = sum(x) / n
    my = sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx == 0:
        raise ValueError("inputs do not vary")
    slope = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx
    return slope, my - slope * mx


def nonlin_pct(x, y, fs2):
    slope, icpt = fit_line(x, y)
    return 100 * max(abs(b - (slope * a + icpt)) for a, b in zip(x, y)) / fs2


def offset_mv(x, y):
    slope, icpt = fit_line(x, y)
    return -1e3 * icpt / slope


def memory_pct(y_after_high, y_after_low, fs2):
    if len(y_after_high) != len(y_after_low) or not y_after_high:
        raise ValueError("memory needs paired outputs")
    return 100 * max(abs(a - b) for a, b in zip(y_after_high, y_after_low)) / fs2


def gain_dev_pct(gain, gain_typical):
    if gain_typical <= 0:
        raise ValueError("typical gain must be positive")
    return 100 * (gain - gain_typical) / gain_typical


def stage2_full_scale(gain):
    # 128 codes of G*LSB/2, differential volts at the amplifier output
    return FS2_CODES * gain * LSB / 2


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            found[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise ValueError("missing figures: " + ", ".join(missing))
    return [found[n.lower()] for n in names]


def typical_header(header):
    # the kit's typical corner at 27 C and 1.8 V: the same header with its
    # corner files, temperature and supply swapped
    out = re.sub(r"parameters_fet_\w+\.spice", "parameters_fet_tt.spice", header)
    out = re.sub(r"parameters_res_\w+\.spice", "parameters_res_nom.spice", out)
    out = re.sub(r"parameters_cap_\w+\.spice", "parameters_cap_nom.spice", out)
    out = re.sub(r"corners/\w+\.spice", "corners/tt.spice", out)
    out = re.sub(r"corners/\w+/specialized_cells", "corners/tt/specialized_cells", out)
    out = re.sub(r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice",
                 lambda m: "rescap/res_typical__cap_typical" + (m.group(1) or "") + ".spice", out)
    out = re.sub(r"^\.temp .*$", ".temp 27", out, flags=re.M)
    out = re.sub(r"^\.param vdd=.*$", ".param vdd=1.8", out, flags=re.M)
    return out


def edges(name, windows):
    # a logic signal from a pwl source with 100 ps edges through a kit buffer
    pts = ["0 0"]
    for rise, fall in windows:
        pts += [f"{rise:.4e} 0", f"{rise + 100e-12:.4e} {{vdd}}",
                f"{fall:.4e} {{vdd}}", f"{fall + 100e-12:.4e} 0"]
    return (f"v{name}_src {name}_src 0 pwl({' '.join(pts)})\n"
            f"xb_{name} {name}_src 0 0 vs vs {name} sky130_fd_sc_hd__buf_2\n")


def deck(header_file, netlist_file, sequence, vdd):
    # one conversion a period: the residue held by the sampler from c3,
    # smp2 c4..c11, amp c9..c12, logic edges 1 ns after the clock edge
    n = len(sequence)
    d = 1e-9
    pwl = [f"0 {sequence[0]:.5f}"]
    for k in range(1, n):
        t = k * PERIOD - 4 * BIT
        pwl += [f"{t:.4e} {sequence[k - 1]:.5f}", f"{t + 1e-9:.4e} {sequence[k]:.5f}"]
    trk = [(max(k * PERIOD - 0.5 * BIT + d, 0.2e-9), k * PERIOD + 3.5 * BIT + d) for k in range(n)]
    smp2 = [(k * PERIOD + 4 * BIT + d, k * PERIOD + 11 * BIT + d) for k in range(n)]
    amp = [(k * PERIOD + 9 * BIT + d, k * PERIOD + 12 * BIT + d) for k in range(n)]
    rst2 = [(k * PERIOD + 3 * BIT + d, k * PERIOD + 11 * BIT + d) for k in range(n)]
    lines = [f"resamp residue transfer\n.include {header_file}\n.include {netlist_file}\n",
             "vdd vdd 0 {vdd}\nvs vs 0 {vdd}\n",
             "vrefp_src vrefp_src 0 1.35\nvcm_src vcm_src 0 0.9\nvrefn_src vrefn_src 0 0.45\n",
             "rrefp vrefp_src vrefp 10\nrcm vcm_src vcm 10\nrrefn vrefn_src vrefn 10\n",
             "* RESIDUE SOURCE\n",
             f"vres res 0 pwl({' '.join(pwl)})\n",
             "vcmi cmi 0 0.9\n",
             "ep sp cmi res 0 0.5\nen sn cmi res 0 -0.5\n",
             "rsp sp inp 200\nrsn sn inn 200\n",
             "* sampler tracks c15 to c3, then holds on 2.9 pF of MIM standing for cdac1\n",
             edges("trk", trk),
             "xswp inp topp trk vs vdd 0 bootsw\nxswn inn topn trk vs vdd 0 bootsw\n",
             "xctp topp 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38\n",
             "xctn topn 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38\n",
             "* CONTROLS\n",
             edges("smp2", smp2), edges("amp", amp), edges("rst2", rst2),
             "* Every cdac2 driver is set once before the first rst2, so that its vcm gate is boosted:\n"
             "* from the operating point the boosters are uncharged, and at slow the bottom plates\n"
             "* floated and the gain read 40 % high.\n",
             edges("ptr2", [(1e-9, 9e-9)]), edges("clk2", [(3e-9, 6e-9)]), edges("dp2", [(3.5e-9, 5e-9)]),
             "ven en 0 {vdd}\n",
             "* DEVICE AND ITS LOADS\n",
             "xdut topp topn resp resn amp en vcm vdd 0 resamp\n",
             "xcdac2 resp resn t2p t2n clk2 smp2 ptr2 ptr2 ptr2 ptr2 ptr2 ptr2 ptr2 dp2 0 q6 q5 q4 q3 q2 q1 q0 "
             "rst2 0 0 vrefp vcm vrefn vdd 0 cdac2\n",
             "xcmp2 t2p t2n 0 0 cmp_p cmp_n vdd 0 cmp2\n",
             "* cdac2 top plates start away from vdd\n",
             ".ic v(t2p)=1.1 v(t2n)=1.1\n",
             ".save v(topp) v(topn) v(t2p) v(t2n) v(resp) v(resn) v(amp) v(xdut.go)\n",
             "* a bounded step: long steps ending on a pwl corner made the matrix singular, and at\n"
             "* 0.25 ns the nonlinearity at slow read 0.13 % of stage-2 full scale low\n",
             ".options klu\n",
             f".tran 20p {n * PERIOD:.4e} 0 {MAX_STEP:.4e}\n",
             ".control\nrun\n",
             "let vi = v(topp) - v(topn)\nlet vo = v(t2p) - v(t2n)\nlet cm = (v(t2p) + v(t2n)) / 2\n",
             "let dropp = v(t2p) - v(resp)\nlet dropn = v(t2n) - v(resn)\n"]
    for k in range(n):
        ti = k * PERIOD + 9 * BIT
        to = k * PERIOD + 11 * BIT + d - 0.05e-9
        lines.append(f"meas tran vi{k} find vi at={ti:.4e}\n")
        lines.append(f"meas tran vo{k} find vo at={to:.4e}\n")
        lines.append(f"meas tran cm{k} find cm at={to:.4e}\n")
        lines.append(f"meas tran ta{k} trig v(amp) val={vdd / 2} rise=1 td={ti - 1e-9:.4e} "
                     f"targ v(xdut.go) val={vdd / 2} fall=1 td={ti:.4e}\n")
        for side in "pn":
            lines.append(f"meas tran dr{side}{k} find drop{side} when v(xdut.go)={vdd / 2} fall=1 "
                         f"td={ti:.4e}\n")
        lines.append(f"print vi{k} vo{k} ta{k} cm{k} drp{k} drn{k}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def simulate(name, header_file, netlist_file, sequence, vdd, folder):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck(header_file, netlist_file, sequence, vdd))
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0 or "failed" in run.stdout:
        raise RuntimeError(f"{name}: simulation failed, see {name}.log")
    names = []
    for k in range(len(sequence)):
        names += [f"vi{k}", f"vo{k}", f"ta{k}", f"cm{k}", f"drp{k}", f"drn{k}"]
    vals = read_figures(run.stdout, names)
    return [vals[6 * k:6 * k + 6] for k in range(len(sequence))]


def interleave(levels, previous):
    seq = []
    for v in levels:
        seq += [previous, v]
    return seq


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header_file = os.environ["SIGNOFF_HEADER"]
    netlist_file = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(header_file) as f:
        typ = typical_header(f.read())
    typ_file = os.path.join(folder, "header_typical.spice")
    with open(typ_file, "w") as f:
        f.write(typ)
    jobs = [("high", header_file, interleave(LEVELS, EXTREME), vdd),
            ("low", header_file, interleave(LEVELS, -EXTREME), vdd),
            ("typical", typ_file, interleave(CENTRE, EXTREME), 1.8)]
    res = [simulate(name, header, netlist_file, sequence, supply, folder)
           for name, header, sequence, supply in jobs]
    high = res[0][1::2]
    low = res[1][1::2]
    typ = res[2][1::2]
    x = [r[0] for r in high] + [r[0] for r in low]
    y = [r[1] for r in high] + [r[1] for r in low]
    gain, _ = fit_line(x, y)
    fs2 = stage2_full_scale(gain)
    centre = [i for i, v in enumerate(LEVELS) if v in CENTRE]
    g_small, _ = fit_line([high[i][0] for i in centre], [high[i][1] for i in centre])
    g_typ, _ = fit_line([r[0] for r in typ], [r[1] for r in typ])
    print(f"gain = {gain:.4f}")
    print(f"gain_small = {g_small:.4f}")
    print(f"gain_typical = {g_typ:.4f}")
    print(f"gain_dev_pct = {gain_dev_pct(g_small, g_typ):.3f}")
    print(f"nonlin_pct = {max(nonlin_pct(x[:9], y[:9], fs2), nonlin_pct(x[9:], y[9:], fs2)):.4f}")
    print(f"offset_mv = {offset_mv(x, y):.3f}")
    print(f"memory_pct = {memory_pct([r[1] for r in high], [r[1] for r in low], fs2):.4f}")
    print(f"tamp_ns = {1e9 * max(r[2] for r in high + low):.3f}")
    print(f"out_cm_v = {min(r[3] for r in high + low):.4f}")
    # amplifier output against the cdac2 top plate when the detector trips
    print(f"switch_drop_v = {max(max(abs(r[4]), abs(r[5])) for r in high + low):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError) as err:
        print(f"resamp bench: {err}", file=sys.stderr)
        sys.exit(1)
