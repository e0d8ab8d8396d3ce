# ------------------------------------------------------------------------------
# spice.py   environment and ngspice runs of the command benches
# ------------------------------------------------------------------------------

import os
import subprocess


def runner(bench, measures=False):
    """environment(name) and ngspice(folder, name, text) of one bench.

    ngspice writes its deck and log into the run's folder and fails the bench
    on a non-zero exit, an error line or a stalled analysis, and, where
    measures is set, on a failed measure, whose old value ngspice would keep.
    """
    def environment(name):
        value = os.environ.get(name)
        if not value:
            raise SystemExit(f"{bench}: {name} is not set")
        return value

    def ngspice(folder, name, text):
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                             capture_output=True, text=True)
        output = run.stdout + run.stderr
        (folder / f"{name}.log").write_text(output)
        failed = [line for line in output.splitlines()
                  if line.lower().lstrip().startswith(("error", "doanalyses"))
                  or (measures and "meas" in line.lower() and "fail" in line.lower())]
        if run.returncode != 0 or failed:
            raise SystemExit(f"{bench}: ngspice failed on {name}: {' | '.join(failed[:3])}")
        return run.stdout

    return environment, ngspice
