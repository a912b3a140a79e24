"""Runs the stock flow of rimcalamp_cal and prints its slack and violations for signoff."""

import os
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import flow_reports  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
LOGS = os.path.join(WORK, "logs", "sky130hd", "rimcalamp_cal", "base")
REPORTS = os.path.join(WORK, "reports", "sky130hd", "rimcalamp_cal", "base")


def run_flow():
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["bash", os.path.join(ROOT, "flow", "flow.sh")], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        sys.stderr.write("\n".join(result.stdout.splitlines()[-40:]) + "\n")
        raise flow_reports.ReportError(f"flow exited with {result.returncode}")
    return time.monotonic() - start, cpu


def main():
    try:
        wall, cpu = run_flow()
        read = flow_reports.read_text
        setup, hold = flow_reports.worst_slacks(read(os.path.join(REPORTS, "6_corner_slack.rpt")))
        violations = flow_reports.route_violations(
            read(os.path.join(LOGS, "5_2_route.log")),
            read(os.path.join(REPORTS, "5_route_drc.rpt")),
            read(os.path.join(REPORTS, "drt_antennas.log")),
            read(os.path.join(REPORTS, "6_drc.lyrdb")))
        cells = flow_reports.cell_count(read(os.path.join(LOGS, "6_report.log")))
    except flow_reports.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {wall / 60:.1f} min wall, {cpu / 60:.1f} min CPU, {cells} cells", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
