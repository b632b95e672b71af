#!/usr/bin/env python3
"""Run a command once one of the machine's simulation slots is free.

The converter runs of a sign-off run start seven at once, each with up to seven ngspice
processes, and 49 processes on 8 cores took about a fifth more CPU for the same work than
one process a core. Each slot is a lock file held by the command until it exits."""

import fcntl
import os
import sys
import time

FOLDER = "/tmp/asscyc10-slots"


def try_take(count, folder=FOLDER):
    """A locked handle on a free slot, or None when all count slots are held."""
    os.makedirs(folder, exist_ok=True)
    for index in range(count):
        handle = os.open(os.path.join(folder, f"slot{index}"), os.O_RDWR | os.O_CREAT, 0o666)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            os.close(handle)
            continue
        return handle
    return None


def take(count, folder=FOLDER):
    while (handle := try_take(count, folder)) is None:
        time.sleep(0.5)
    os.set_inheritable(handle, True)
    return handle


def main(argv):
    if len(argv) < 2:
        print("usage: slot.py COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    take(os.cpu_count() or 1)
    os.execvp(argv[1], argv[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
