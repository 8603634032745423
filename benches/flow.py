"""Routed logic bench"""

import argparse
import hashlib
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawhide.flowreport import CORNERS, FlowReportError, figures  # noqa: E402

RESULTS = Path("build/flow/results/ihp-sg13g2/bond_logic/base")
LOGS = Path("build/flow/logs/ihp-sg13g2/bond_logic/base")
FLOW_FILES = ("flow/config.mk", "flow/bond_logic.sdc", "flow/tracks.tcl", "flow/fastroute.tcl",
              "flow/post_cts.tcl")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def sources():
    return (ROOT / "logic" / "files.f").read_text().split() + list(FLOW_FILES)


def check_fresh(routed, stamp):
    """Refuse a routed result made from other sources than the ones here"""
    if not routed.exists() or not stamp.exists():
        raise FlowReportError(f"{routed.relative_to(ROOT)} or its sources list is missing: run make flow first")
    recorded = {}
    for line in stamp.read_text().splitlines():
        digest, name = line.split(maxsplit=1)
        recorded[name] = digest
    changed = [name for name in sources()
               if recorded.get(name) != hashlib.sha256((ROOT / name).read_bytes()).hexdigest()]
    if changed:
        raise FlowReportError(f"the routed result was not made from {', '.join(changed)} as it is: run make flow again")


def report(corner, workdir):
    """Time the routed logic at one corner in its own session"""
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib"
    output = workdir / f"flow_{corner}.rpt"
    environment = dict(os.environ,
                       FLOW_RESULTS=str(ROOT / RESULTS),
                       FLOW_CORNER=corner,
                       FLOW_LIBERTY=str(platform / LIBERTY[corner]),
                       FLOW_SDC=str(ROOT / "flow" / "bond_logic.sdc"),
                       FLOW_REPORT=str(output))
    log = workdir / f"flow_{corner}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit",
                                 str(ROOT / "flow" / "report.tcl")],
                                env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise FlowReportError(f"openroad failed at the {corner} corner, see {log}")
    return output.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", help="work folder (default: $SIGNOFF_DIR or build/flow_report)")
    args = parser.parse_args()
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_report").resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        check_fresh(ROOT / RESULTS / "6_final.odb", ROOT / "build" / "flow" / "sources.sha256")
        reports = {}
        for corner in CORNERS:
            print(f"flow: timing the routed logic at the {corner} corner", flush=True)
            reports[corner] = report(corner, workdir)
        route_log = (ROOT / LOGS / "5_2_route.log").read_text()
        results = figures(reports, route_log)
    except (FlowReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
