# ------------------------------------------------------------------------------
# build_tables.py  run every sizing table script
# ------------------------------------------------------------------------------
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent

# longest first; every script runs one ngspice at a time, so two scripts
# at once keep to two ngspice processes
SCRIPTS = ["delay.py", "write_margin.py", "sense_trip.py", "gmid.py", "ioff.py"]
WORKERS = 2


def main():
    waiting = list(SCRIPTS)
    running = {}
    failed = []
    while waiting or running:
        while waiting and len(running) < WORKERS:
            script = waiting.pop(0)
            print(f"start  {script}", flush=True)
            running[script] = subprocess.Popen([sys.executable, str(HERE / script)],
                                               cwd=HERE.parent)
        for script, process in list(running.items()):
            if process.poll() is None:
                continue
            del running[script]
            status = "done  " if process.returncode == 0 else "FAILED"
            print(f"{status} {script}", flush=True)
            if process.returncode != 0:
                failed.append(script)
        time.sleep(0.2)

    if failed:
        print("failed: " + " ".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
