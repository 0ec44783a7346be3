# ----------------------------------------------------------------------------
# run.py  stock sky130hd flow of the trim decoder
# ----------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
STAGES = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


def make_command(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}"]


def variables(folder, names):
    """Values of the flow's own make variables for this design."""
    result = subprocess.run(make_command(folder) + [f"print-{name}" for name in names], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's make could not print its variables: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow sets no {', '.join(missing)}")
    return values


def flow(folder, environment):
    # Stale stages would be taken as up to date, so every run starts empty.
    for stage in STAGES:
        shutil.rmtree(folder / stage, ignore_errors=True)
    with open(folder / "flow.log", "w") as log:
        result = subprocess.run(make_command(folder), cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise FlowError(f"the flow failed (exit {result.returncode}), see {folder / 'flow.log'}")


def timing(folder, environment, corner, liberty, results):
    """OpenSTA of the routed netlist and its parasitics at one corner."""
    environment = dict(environment, LBG_LIBERTY=liberty, LBG_NETLIST=str(results / "6_final.v"),
                       LBG_SPEF=str(results / "6_final.spef"), LBG_SDC=str(SDC))
    log = folder / f"sta_{corner}.log"
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], cwd=folder,
                            capture_output=True, text=True, env=environment)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at the {corner} corner failed (exit {result.returncode}), see {log}")


def main():
    parser = argparse.ArgumentParser(description="Take lbg_trim_decoder through the stock flow into FOLDER.")
    parser.add_argument("folder")
    arguments = parser.parse_args()

    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp")

    try:
        corners = variables(folder, ["CORNERS"])["CORNERS"].split()
        names = ["RESULTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in corners]
        values = variables(folder, names)
        flow(folder, environment)
        results = Path(values["RESULTS_DIR"])
        for corner in corners:
            timing(folder, environment, corner, values[f"{corner.upper()}_LIB_FILES"], results)
    except (OSError, FlowError) as error:
        sys.exit(f"flow: {error}")


if __name__ == "__main__":
    main()
