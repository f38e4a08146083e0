#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "bampipe_ctrl"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib", "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
           "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}
ROUTED = ROOT / "build/flow/results/sky130hd" / DESIGN / "base"

# CLOCKS OF THE CHAIN
# both come from fixed pulses in the hookup, and the wrapper records their first rising edges
CLK_BIT_PERIOD_NS = 6.25
CLK_BIT_HIGH_NS = 3.125
CLK_SAMP_PERIOD_NS = 100.0
CLK_SAMP_HIGH_NS = 25.0

PORTS = ("clk_en bs_en cal rst1 frc1 en1 ptr1 da_en amp smp2 rst2 en2 ptr2 dth dout dvalid calerr").split()


class PowerError(Exception):
    pass


def parse_inputs(log_text):
    """First clock edges and the logic's non-clock inputs (time, rst_n, pd, q1, q2) from a chain log."""
    edges, inputs = {}, []
    for line in log_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "CLKEDGE":
            if len(fields) != 3 or fields[1] not in ("clk_bit", "clk_samp"):
                raise PowerError(f"garbled record: {line!r}")
            edges[fields[1]] = float(fields[2])
        elif fields[0] == "LOGICIN":
            if (len(fields) != 6 or not re.fullmatch(r"[01xz]", fields[2]) or not re.fullmatch(r"[01xz]", fields[3])
                    or not re.fullmatch(r"[01xz]{5}", fields[4]) or not re.fullmatch(r"[01xz]{7}", fields[5])):
                raise PowerError(f"garbled record: {line!r}")
            inputs.append((float(fields[1]), *fields[2:]))
    for clock in ("clk_bit", "clk_samp"):
        if clock not in edges:
            raise PowerError(f"no first edge of {clock} in the log")
    if not inputs:
        raise PowerError("no logic input records in the log")
    if any(later[0] < earlier[0] for earlier, later in zip(inputs, inputs[1:])):
        raise PowerError("input records out of time order")
    return edges, inputs


def log_end(log_text):
    """Time of the last record, the wrapper's count of unknown bits at every clk_samp edge included."""
    times = [float(fields[1]) for fields in (line.split() for line in log_text.splitlines())
             if len(fields) > 1 and fields[0] in ("LOGICIN", "XBITS")]
    if not times:
        raise PowerError("no timed record in the log")
    return max(times)


def replay_bench(edges, inputs, start_ns, stop_ns, vcd):
    """Icarus bench of the routed netlist with regenerated clocks and recorded inputs, and a VCD of the window."""
    lines = ["`timescale 1ns/1ps", "module replay;",
             "  reg clk_bit = 1'b0, clk_samp = 1'b0, rst_n = 1'b0, pd = 1'b1;",
             "  reg [4:0] q1 = 5'd0;", "  reg [6:0] q2 = 7'd0;",
             "  wire clk_en, bs_en, cal, rst1, frc1, en1, da_en, amp, smp2, rst2, en2, dvalid, calerr;",
             "  wire [4:0] ptr1;", "  wire [6:0] ptr2;", "  wire [1:0] dth;", "  wire [9:0] dout;", "",
             f"  {DESIGN} dut (.clk_bit(clk_bit), .clk_samp(clk_samp), .rst_n(rst_n), .pd(pd), .q1(q1), .q2(q2),",
             "    " + ", ".join(f".{port}({port})" for port in PORTS) + ");", "",
             f"  initial begin #{edges['clk_bit']:.3f}; forever begin clk_bit = 1'b1; #{CLK_BIT_HIGH_NS}; "
             f"clk_bit = 1'b0; #{CLK_BIT_PERIOD_NS - CLK_BIT_HIGH_NS}; end end",
             f"  initial begin #{edges['clk_samp']:.3f}; forever begin clk_samp = 1'b1; #{CLK_SAMP_HIGH_NS}; "
             f"clk_samp = 1'b0; #{CLK_SAMP_PERIOD_NS - CLK_SAMP_HIGH_NS}; end end", "",
             "  initial begin"]
    now = 0.0
    for time, rst_n, pd, q1, q2 in inputs:
        if time > stop_ns:
            break
        lines.append(f"    #{time - now:.3f} rst_n = 1'b{rst_n}; pd = 1'b{pd}; q1 = 5'b{q1}; q2 = 7'b{q2};")
        now = time
    lines += ["  end", "",
              f"  initial begin #{start_ns:.3f}; $dumpfile(\"{vcd}\"); $dumpvars(0, dut); "
              f"#{stop_ns - start_ns:.3f}; $finish; end", "endmodule", ""]
    return "\n".join(lines)


def parse_power(text):
    """Total power in uW from OpenSTA's report_power."""
    if re.search(r"^(Error|ERROR)", text, re.MULTILINE):
        raise PowerError("OpenSTA reported an error")
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise PowerError("no Total line in the power report")
    try:
        internal, switching, leakage, total = (float(value) for value in match.groups())
    except ValueError:
        raise PowerError(f"unparsed power line {match.group(0)!r}") from None
    if total < 0 or abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
        raise PowerError(f"inconsistent power line {match.group(0)!r}")
    annotated = re.search(r"Annotated (\d+) pin activities", text)
    if not annotated or int(annotated.group(1)) == 0:
        raise PowerError("no activity was read from the VCD")
    return total * 1e6


POWER_SCRIPT = """\
read_liberty {lib}
read_verilog {netlist}
link_design {design}
set clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
read_vcd -scope replay/dut {vcd}
report_activity_annotation
report_power -digits 9
"""


def run(command, workdir, log):
    process = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    text = process.stdout + process.stderr
    (workdir / log).write_text(text)
    if process.returncode != 0:
        raise PowerError(f"{command[0]} exited with {process.returncode}; see {workdir / log}")
    return text


def logic_power(log_text, windows_ns, workdir, corner):
    """Power of the routed logic in each window of a chain run, in uW.

    log_text is an ngspice log of the chain with the d_cosim wrapper's CLKEDGE and LOGICIN records;
    windows_ns maps a window name to its (start, stop) in ns; workdir takes the benches and reports;
    corner (tt, slow or fast) picks the Liberty. The routed netlist of build/flow is simulated in
    Icarus with the kit's cell models on the recorded inputs, and OpenSTA reads each window's
    activity with the routed parasitics. Raises PowerError when any step fails.
    """
    if corner not in LIBERTY:
        raise PowerError(f"no Liberty for corner {corner!r}")
    netlist, spef = ROUTED / "6_final.v", ROUTED / "6_final.spef"
    for path in (netlist, spef):
        if not path.exists():
            raise PowerError(f"{path} is missing; run make flow")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    edges, inputs = parse_inputs(log_text)
    end = log_end(log_text)
    models = [str(KIT / "verilog/primitives.v"), str(KIT / "verilog/sky130_fd_sc_hd.v")]
    powers = {}
    for name, (start, stop) in windows_ns.items():
        if not 0 <= start < stop:
            raise PowerError(f"window {name} has no length")
        if stop > end:
            raise PowerError(f"window {name} ends after the log")
        vcd = workdir / f"logic_{name}.vcd"
        bench = workdir / f"logic_{name}_replay.v"
        bench.write_text(replay_bench(edges, inputs, start, stop, vcd))
        vvp = workdir / f"logic_{name}.vvp"
        run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(vvp), str(bench),
             str(netlist), *models], workdir, f"logic_{name}_iverilog.log")
        run(["vvp", "-n", str(vvp)], workdir, f"logic_{name}_vvp.log")
        if not vcd.exists():
            raise PowerError(f"the replay of window {name} wrote no VCD")
        script = workdir / f"logic_{name}_power.tcl"
        script.write_text(POWER_SCRIPT.format(lib=KIT / "lib" / LIBERTY[corner], netlist=netlist,
                                              design=DESIGN, sdc=ROOT / "flow/constraint.sdc",
                                              spef=spef, vcd=vcd))
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], workdir, f"logic_{name}_power.log")
        powers[name] = parse_power(text)
        if not os.environ.get("KEEP_VCD"):
            vcd.unlink()
    return powers


def main():
    """The logic bench, which replays the chain trace of tests/cases."""
    trace = ROOT / "tests/cases/logic_trace.log"
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_power"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        text = trace.read_text()
        windows = {}
        for name in ("run", "pd"):
            match = re.search(rf"^WINDOW {name} (\S+) (\S+)$", text, re.MULTILINE)
            if not match:
                raise PowerError(f"the trace names no {name} window")
            windows[name] = (float(match.group(1)), float(match.group(2)))
        powers = logic_power(text, windows, workdir, corner)
    except (PowerError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"run_uw = {powers['run']:.2f}")
    print(f"pd_uw = {powers['pd']:.3f}")
    print(f"pd_ua = {powers['pd'] / vdd:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
