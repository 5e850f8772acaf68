import argparse
import os
import signal
import subprocess
import sys
import time

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
DETAIL_LINES = 20


def default_deck():
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")


# Outputs of an earlier run in the same folder, removed before a run so
# that a stale log can never give the verdict
def clear_outputs(run_dir, base):
    os.makedirs(run_dir, exist_ok=True)
    for name in os.listdir(run_dir):
        if name in (base + ".log", base + ".lvsdb", base + "_extracted.cir", "run_lvs.out") or (
            name.startswith("lvs_run_") and name.endswith(".log")
        ):
            os.remove(os.path.join(run_dir, name))


def run_deck(python, deck, arguments, output_path, limit):
    """Returns the exit status, or None when the run was stopped at the limit."""
    with open(output_path, "w") as output:
        process = subprocess.Popen(
            [python, deck] + arguments, stdout=output, stderr=subprocess.STDOUT, start_new_session=True
        )
        try:
            return process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            # run_lvs.py starts KLayout in a shell of its own, so the whole
            # session is stopped, not the Python process alone
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return None


def last_lines(path, count=5):
    try:
        with open(path, errors="replace") as stream:
            lines = [line.rstrip() for line in stream if line.strip()]
    except OSError:
        return []
    return lines[-count:]


def primary_parameters(device):
    definitions = device.device_class().parameter_definitions()
    return " ".join(
        "%s=%.6g" % (definition.name, device.parameter(definition.id()))
        for definition in definitions
        if definition.is_primary
    )


def describe(item):
    if item is None:
        return "(none)"
    if hasattr(item, "expanded_name"):
        return item.expanded_name()
    return item.name


# The pairs of the cross-reference that did not match, in the database's
# own status words. The verdict is a failure already, so a database that
# cannot be listed only leaves a note.
def mismatch_details(lvsdb_path):
    try:
        return list_mismatches(lvsdb_path)
    except Exception as error:
        return ["cannot list the mismatches in %s: %s" % (lvsdb_path, error)]


def list_mismatches(lvsdb_path):
    try:
        import klayout.db as db
    except ImportError as error:
        return ["cannot read %s: %s" % (lvsdb_path, error)]
    if not os.path.isfile(lvsdb_path):
        return ["no database %s" % lvsdb_path]
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(lvsdb_path)
    except RuntimeError as error:
        return ["cannot read %s: %s" % (lvsdb_path, error)]
    xref = lvs.xref()
    if xref is None or xref.circuit_count() == 0:
        return ["%s holds no cross-reference" % lvsdb_path]
    match = db.NetlistCrossReference.Match
    details = []
    for circuits in xref.each_circuit_pair():
        if circuits.status() == match:
            continue
        details.append("circuit %s / %s: %s" % (describe(circuits.first()), describe(circuits.second()), circuits.status()))
        for pins in xref.each_pin_pair(circuits):
            if pins.status() != match:
                details.append("pin %s / %s: %s" % (describe(pins.first()), describe(pins.second()), pins.status()))
        for devices in xref.each_device_pair(circuits):
            if devices.status() == match:
                continue
            sides = []
            for side, device in (("layout", devices.first()), ("schematic", devices.second())):
                if device is None:
                    sides.append("no %s device" % side)
                else:
                    sides.append(
                        "%s %s %s %s" % (side, device.expanded_name(), device.device_class().name, primary_parameters(device))
                    )
            details.append("device: %s, %s: %s" % (sides[0], sides[1], devices.status()))
        for subcircuits in xref.each_subcircuit_pair(circuits):
            if subcircuits.status() != match:
                details.append(
                    "instance %s / %s: %s"
                    % (describe(subcircuits.first()), describe(subcircuits.second()), subcircuits.status())
                )
        for nets in xref.each_net_pair(circuits):
            if nets.status() != match:
                details.append("net %s / %s: %s" % (describe(nets.first()), describe(nets.second()), nets.status()))
    return shorten(details)


def shorten(details):
    if len(details) > DETAIL_LINES:
        return details[:DETAIL_LINES] + ["and %d more" % (len(details) - DETAIL_LINES)]
    return details


def check(cell, layout, netlist, run_dir, deck, limit):
    """Returns (passed, verdict line, detail lines)."""
    for what, path in (("layout", layout), ("netlist", netlist), ("deck", deck)):
        if not os.path.isfile(path):
            return False, "no %s %s" % (what, path), []
    base = os.path.basename(layout).split(".")[0]
    clear_outputs(run_dir, base)
    output_path = os.path.join(run_dir, "run_lvs.out")
    log_path = os.path.join(run_dir, base + ".log")
    # The deck's default flat mode gives a top net the pin labels of the
    # sub-cells on it too ('en,en1' for en1 of the top cell), and its strict
    # port check then fails the port. Deep mode keeps each label in its cell.
    arguments = [
        "--layout=" + os.path.abspath(layout),
        "--netlist=" + os.path.abspath(netlist),
        "--topcell=" + cell,
        "--run_dir=" + os.path.abspath(run_dir),
        "--run_mode=deep",
    ]

    start = time.monotonic()
    status = run_deck(sys.executable, deck, arguments, output_path, limit)
    seconds = "%.1f s" % (time.monotonic() - start)
    if status is None:
        return False, "run_lvs.py did not finish in %g s (output %s)" % (limit, output_path), []
    if status != 0:
        return False, "run_lvs.py exited %d after %s (output %s)" % (status, seconds, output_path), last_lines(output_path)
    if not os.path.isfile(log_path):
        return False, "run_lvs.py wrote no log %s" % log_path, last_lines(output_path)
    with open(log_path, errors="replace") as stream:
        log = stream.read()
    matched = MATCH in log
    mismatched = MISMATCH in log
    if matched and not mismatched:
        return True, seconds, []
    if mismatched and not matched:
        words = [line.split(" : ", 1)[-1] for line in log.splitlines() if MISMATCH in line][0]
        return False, "%s (%s, log %s)" % (words, seconds, log_path), mismatch_details(os.path.join(run_dir, base + ".lvsdb"))
    return False, "no verdict in the log %s" % log_path, last_lines(log_path)


def main():
    parser = argparse.ArgumentParser(description="Runs the ihp-sg13g2 KLayout LVS deck on one cell and prints its verdict.")
    parser.add_argument("cell", help="top cell of the layout and the netlist")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("netlist", help="CDL file")
    parser.add_argument("run_dir", help="folder for the deck's outputs")
    parser.add_argument("--deck", default=default_deck(), help="run_lvs.py of the kit")
    parser.add_argument("--limit", type=float, default=1800, help="seconds before the run is stopped")
    arguments = parser.parse_args()

    passed, verdict, details = check(
        arguments.cell, arguments.layout, arguments.netlist, arguments.run_dir, arguments.deck, arguments.limit
    )
    if passed:
        print("klayout lvs: PASS %s (%s)" % (arguments.cell, verdict))
    else:
        print("klayout lvs: FAIL %s: %s" % (arguments.cell, verdict))
    for line in details:
        print("    " + line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
