# Stands in for run_lvs.py in the KLayout LVS tests. STUB picks what it does,
# and a suffix such as _exit1 the exit status after it.
import os
import signal
import sys
import time

options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
log = os.path.join(options["run_dir"], os.path.basename(options["layout"]).split(".")[0] + ".log")
mode, _, status = os.environ.get("STUB", "").partition("_exit")

if mode == "crash":
    sys.exit(3)
if mode == "killed":
    os.kill(os.getpid(), signal.SIGKILL)
if mode == "sleep":
    time.sleep(60)
lines = {
    "match": ["INFO : Congratulations! Netlists match."],
    "both": ["ERROR : Netlists don't match", "INFO : Congratulations! Netlists match."],
    "silent": ["Starting SG13G2 LVS runset"],
}
if mode in lines:
    with open(log, "w") as stream:
        stream.write("\n".join(lines[mode]) + "\n")
sys.exit(int(status or 0))
