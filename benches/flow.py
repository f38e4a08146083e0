#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "bampipe_ctrl"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
               "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib"}
SIGNOFF_CORNERS = ("slow", "fast")

# TIMING SESSION
# One corner a session, as sign-off does, with the routed parasitics. The SDC sets the 5 % derate
# and propagates the clocks once clock_tree_built is set.
STA_SCRIPT = """\
set clock_tree_built 1
read_liberty {lib}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
report_parasitic_annotation
puts "SETUP [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "HOLD [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
foreach pin [get_pins -of_objects [get_nets clk_bit]] {{
  puts "CLKBIT_LOAD [get_full_name $pin] [get_name [get_lib_cells -of_objects [get_cells -of_objects $pin]]]"
}}
puts "CLKBIT_DONE"
"""

# ROUTING CHECKS
ROUTE_SCRIPT = """\
read_db {odb}
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net getSigType] eq "POWER" || [$net getSigType] eq "GROUND"}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
  if {{[$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
puts "UNROUTED $unrouted"
puts "ANTENNA [check_antennas]"
"""


class FlowError(Exception):
    pass


def build_paths(build):
    results = build / "results/sky130hd" / DESIGN / "base"
    reports = build / "reports/sky130hd" / DESIGN / "base"
    paths = {"netlist": results / "6_final.v", "spef": results / "6_final.spef",
             "odb": results / "6_final.odb", "drc": reports / "5_route_drc.rpt"}
    missing = [str(path) for path in paths.values() if not path.exists()]
    if missing:
        raise FlowError(f"routed build incomplete, missing {missing}; run make flow")
    return paths


def parse_sta(text):
    """Worst setup and hold slack in ns and the loads of clk_bit from one corner's session."""
    if re.search(r"^(Error|ERROR)", text, re.MULTILINE):
        raise FlowError("OpenSTA reported an error")
    found = {}
    for key in ("SETUP", "HOLD"):
        match = re.search(rf"^{key} (\S+)$", text, re.MULTILINE)
        if not match:
            raise FlowError(f"no {key.lower()} slack in the timing report")
        try:
            found[key] = float(match.group(1))
        except ValueError:
            raise FlowError(f"unparsed {key.lower()} slack {match.group(1)!r}") from None
    if "CLKBIT_DONE" not in text:
        raise FlowError("the clk_bit load list did not finish")
    loads = []
    for line in text.splitlines():
        if line.startswith("CLKBIT_LOAD"):
            fields = line.split()
            if len(fields) != 3:
                raise FlowError(f"garbled load line {line!r}")
            loads.append((fields[1], fields[2]))
    unannotated = re.search(r"Found (\d+) unannotated drivers", text)
    if unannotated and int(unannotated.group(1)) > 0:
        raise FlowError(f"{unannotated.group(1)} drivers without parasitics")
    return found["SETUP"], found["HOLD"], loads


def parse_route(text):
    """Unrouted nets and antenna violations from the routing session."""
    counts = {}
    for key in ("UNROUTED", "ANTENNA"):
        match = re.search(rf"^{key} (\d+)$", text, re.MULTILINE)
        if not match:
            raise FlowError(f"no {key.lower()} count in the routing check")
        counts[key] = int(match.group(1))
    return counts["UNROUTED"], counts["ANTENNA"]


def count_drc(text):
    """Violations in the detailed router's DRC report, which a clean route leaves empty."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0] in " \t"):
            raise FlowError(f"unparsed DRC line {line!r}")
    return count


def worst(values):
    if not values:
        raise FlowError("no corner timed")
    return min(values)


def run_tool(command, script, workdir, name):
    path = workdir / f"{name}.tcl"
    path.write_text(script)
    process = subprocess.run(command + [str(path)], cwd=workdir, capture_output=True, text=True)
    text = process.stdout + process.stderr
    (workdir / f"{name}.log").write_text(text)
    if process.returncode != 0:
        raise FlowError(f"{command[0]} exited with {process.returncode}; see {name}.log")
    return text


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench"))
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        paths = build_paths(ROOT / "build" / "flow")
        setups, holds, loads = [], [], None
        for corner in SIGNOFF_CORNERS:
            script = STA_SCRIPT.format(lib=KIT_LIB / CORNER_LIBS[corner], netlist=paths["netlist"],
                                       design=DESIGN, sdc=ROOT / "flow" / "constraint.sdc",
                                       spef=paths["spef"])
            setup, hold, loads = parse_sta(run_tool(["sta", "-no_init", "-no_splash", "-exit"],
                                                    script, workdir, f"sta_{corner}"))
            print(f"setup_slack_{corner}_ns = {setup:.3f}")
            print(f"hold_slack_{corner}_ns = {hold:.3f}")
            setups.append(setup)
            holds.append(hold)
        unrouted, antenna = parse_route(run_tool(["openroad", "-no_init", "-no_splash", "-exit"],
                                                 ROUTE_SCRIPT.format(odb=paths["odb"]), workdir, "route"))
        drc = count_drc(paths["drc"].read_text())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {worst(setups):.3f}")
    print(f"hold_slack_ns = {worst(holds):.3f}")
    print(f"route_drc = {drc}")
    print(f"antenna = {antenna}")
    print(f"unrouted = {unrouted}")
    print(f"violations = {drc + antenna + unrouted}")
    # every pin on the free-running clk_bit, the port's own included (review case C12)
    print(f"clk_bit_loads = {sum(1 for pin, _ in loads if '/' in pin)}")
    for pin, cell in loads:
        print(f"clk_bit pin {pin} {cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
