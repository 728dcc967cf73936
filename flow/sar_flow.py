import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "sar_flow"
STAGES = "sky130hd/trim_sar/base"
THREADS = 2


def fail(message):
    print(f"sar_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env):
    with open(log, "w") as out:
        returncode = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=WORK).returncode
    if returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{' '.join(map(str, command[:3]))} exited with {returncode}, see {log}")


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text(errors="replace")


def single(pattern, text, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        fail(f"expected one line matching {pattern!r} in {where}, found {len(found)}")
    return found[0]


def slack_ns(log, side):
    text = read(log)
    problems = re.findall(r"^Warning: There (?:is|are) .*$", text, re.MULTILINE)
    if problems:
        fail(f"check_setup in {log}: " + "; ".join(problems))
    value = single(rf"^worst_slack_{side} = (\S+)$", text, log)
    try:
        seconds = float(value)
    except ValueError:
        fail(f"unreadable worst slack {value!r} in {log}")
    if abs(seconds) > 1.0:
        fail(f"no constrained path in {log}: worst slack {value}")
    return seconds * 1e9


# TOOLS
for variable in ("FLOW_HOME", "PDK_ROOT"):
    if not os.environ.get(variable):
        fail(f"{variable} is not set")
for tool in ("make", "yosys", "openroad", "klayout"):
    if shutil.which(tool) is None:
        fail(f"{tool} is not on PATH")
flow_home = Path(os.environ["FLOW_HOME"])

# WORK FOLDER
if WORK.exists():
    shutil.rmtree(WORK)
WORK.mkdir(parents=True)
results = WORK / "results" / STAGES
reports = WORK / "reports" / STAGES

# DRC DECK
# The stock deck asks for four threads, and KLayout's DRC must run on one here.
deck = read(flow_home / "platforms/sky130hd/drc/sky130hd.lydrc")
if len(re.findall(r"^threads\(\d+\)$", deck, re.MULTILINE)) != 1:
    fail("the stock DRC deck no longer sets its threads on one line")
drc_deck = WORK / "sky130hd_one_thread.lydrc"
drc_deck.write_text(re.sub(r"^threads\(\d+\)$", "threads(1)", deck, flags=re.MULTILINE))

# STOCK FLOW
env = dict(os.environ, NUM_CORES=str(THREADS))
make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
        f"NUM_CORES={THREADS}", f"KLAYOUT_DRC_FILE={drc_deck}"]
start = time.monotonic()
run(make + ["finish"], WORK / "finish.log", env)
run(make + ["drc"], WORK / "drc.log", env)
flow_minutes = (time.monotonic() - start) / 60
for product in ("6_final.odb", "6_final.gds", "6_final.v"):
    if not (results / product).is_file():
        fail(f"the flow left no {product}")

# ONE CORNER AT A TIME
for corner in ("slow", "fast"):
    corner_env = dict(env, SAR_CORNER=corner, SAR_ODB=str(results / "6_final.odb"),
                      SAR_SDC=str(FLOW / "trim_sar.sdc"), SAR_SPEF=str(WORK / f"trim_sar_{corner}.spef"))
    run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")], WORK / f"sta_{corner}.log", corner_env)

# VIOLATIONS
route_report = read(reports / "5_route_drc.rpt")
route_drc = len(re.findall(r"^\s*violation type:", route_report, re.MULTILINE))
route_log = read(WORK / "logs" / STAGES / "5_2_route.log")
route_final = re.findall(r"Number of violations = (\d+)\.", route_log)
if not route_final:
    fail("no violation count in the detailed router's log")
if int(route_final[-1]) != route_drc:
    fail(f"the router's last count {route_final[-1]} disagrees with 5_route_drc.rpt ({route_drc})")

drc_database = read(reports / "6_drc.lyrdb")
if "<category>" not in drc_database:
    fail("the KLayout DRC database lists no rules")
klayout_drc = int(single(r"^(\d+)\s*$", read(reports / "6_drc_count.rpt"), "6_drc_count.rpt"))

antenna_nets = int(single(r"^antenna_nets = (\d+)$", read(WORK / "sta_fast.log"), "sta_fast.log"))

# FIGURES
setup = slack_ns(WORK / "sta_slow.log", "max")
hold = slack_ns(WORK / "sta_fast.log", "min")
print(f"route_drc = {route_drc}")
print(f"klayout_drc = {klayout_drc}")
print(f"antenna_nets = {antenna_nets}")
print(f"violations = {route_drc + klayout_drc + antenna_nets}")
print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"flow_minutes = {flow_minutes:.1f}")
times = os.times()
print(f"cpu_seconds = {times.user + times.system + times.children_user + times.children_system:.1f}")
