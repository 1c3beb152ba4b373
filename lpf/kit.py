"""Running ngspice by hand on the SG13G2 kit."""

import os
import shutil
import subprocess
import time
from pathlib import Path


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return path


def model_lines(process="tt", res="typ", cap="typ"):
    folder = kit_root() / "libs.tech/ngspice/models"
    return [
        f".lib {folder}/cornerMOSlv.lib mos_{process}",
        f".lib {folder}/cornerRES.lib res_{res}",
        f".lib {folder}/cornerCAP.lib cap_{cap}",
    ]


def run(deck_text, folder, name="run", minutes=10):
    """Write the deck into folder, run ngspice in batch mode there, and return the log text.

    The run's own CPU time (user and system seconds) is left in NAME.cpu beside its log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log_path = folder / f"{name}.log"
    deadline = time.monotonic() + minutes * 60
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        # wait4 rather than wait, so that this run's own CPU time is known while other runs go on
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                raise subprocess.TimeoutExpired(process.args, minutes * 60)
            time.sleep(0.2)
    process.returncode = os.waitstatus_to_exitcode(status)
    (folder / f"{name}.cpu").write_text(f"{usage.ru_utime:.3f} {usage.ru_stime:.3f}\n")
    log = log_path.read_text(errors="replace")
    if process.returncode != 0 or "Error" in log and "fatal" in log.lower():
        raise RuntimeError(f"ngspice failed on {deck}, see {log_path}")
    return log
