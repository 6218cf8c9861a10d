import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PERIOD_NS = 20.0
CORNERS = ("slow", "fast")
FINISH_COUNTS = (
    "max slew violation count",
    "max fanout violation count",
    "max cap violation count",
    "setup violation count",
    "hold violation count",
)


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report: {path}")
    return path.read_text(errors="replace")


def one_number(text, pattern, where, last=False):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found or (len(found) > 1 and not last):
        raise ReportError(f"{where}: expected one match of '{pattern}', found {len(found)}")
    try:
        return float(found[-1])
    except ValueError:
        raise ReportError(f"{where}: garbled number '{found[-1]}'") from None


def route_violations(drc_report, route_log):
    text = read(drc_report)
    listed = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and listed == 0:
        raise ReportError(f"{drc_report}: no violation entries in a report that is not empty")

    log = read(route_log)
    counted = one_number(log, r"Number of violations = (\S+?)\.?$", route_log, last=True)
    antenna_nets = one_number(log, r"\[INFO ANT-0002\] Found (\S+) net violations", route_log, last=True)
    return max(listed, int(counted)) + int(antenna_nets)


def finish_violations(finish_report):
    text = read(finish_report)
    return sum(int(one_number(text, rf"^{name} (\S+)$", finish_report)) for name in FINISH_COUNTS)


def is_density(description):
    return "density" in description.lower() or "coverage ratio" in description.lower()


def klayout_violations(lyrdb):
    """Items of the kit's DRC deck, split into rules of the block and chip-level density."""
    # density rules hold over the whole chip or an 800 um window, which a 100 um block can't
    # meet before the codec's fill, so they are printed apart as density_errors
    try:
        root = ElementTree.fromstring(read(lyrdb))
    except ElementTree.ParseError as error:
        raise ReportError(f"{lyrdb}: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise ReportError(f"{lyrdb}: not a KLayout report database")

    density = {
        category.findtext("name"): is_density(category.findtext("description") or "")
        for category in root.iter("category")
        if category.findtext("name")
    }
    block = chip = 0
    for item in root.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in density:
            raise ReportError(f"{lyrdb}: item of unknown rule '{name}'")
        if density[name]:
            chip += 1
        else:
            block += 1
    return block, chip


def corner_slack(report, corner):
    """The worse of setup and hold from one corner's own timing run."""
    text = read(report)
    named = re.findall(r"^corner (\S+)$", text, re.MULTILINE)
    if named != [corner]:
        raise ReportError(f"{report}: written for corner {named}, read as {corner}")
    library = re.findall(r"^library (\S+)$", text, re.MULTILINE)
    if len(library) != 1 or f"_{corner}_" not in library[0]:
        raise ReportError(f"{report}: library {library} is not the {corner} corner's")

    slacks = [one_number(text, rf"^{kind}_slack_ns (\S+)$", report) for kind in ("setup", "hold")]
    for slack in slacks:
        if not math.isfinite(slack) or slack >= PERIOD_NS:
            raise ReportError(f"{report}: slack {slack} ns means that no path was timed")
    return min(slacks)


def design(work):
    """The one design whose reports the work folder holds."""
    found = sorted(path.parent.name for path in (Path(work) / "reports/ihp-sg13g2").glob("*/base"))
    if len(found) != 1:
        raise ReportError(f"{work}: expected the reports of one design, found {found or 'none'}")
    return found[0]


def figures(work):
    work = Path(work)
    name = design(work)
    reports = work / "reports/ihp-sg13g2" / name / "base"
    logs = work / "logs/ihp-sg13g2" / name / "base"

    block, chip = klayout_violations(reports / "6_drc.lyrdb")
    result = {
        "violations": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        + finish_violations(reports / "6_finish.rpt")
        + block,
        "density_errors": chip,
    }
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = corner_slack(reports / f"corner_{corner}.rpt", corner)

    try:
        metrics = json.loads(read(logs / "6_report.json"))
        result["cells"] = int(metrics["finish__design__instance__count__stdcell"])
        result["area_um2"] = float(metrics["finish__design__instance__area__stdcell"])
    except (KeyError, ValueError, TypeError) as error:
        raise ReportError(f"{logs / '6_report.json'}: no cell count or area ({error})") from None
    return result


def main(work):
    for name, value in figures(work).items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/flow")
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        sys.exit(1)
