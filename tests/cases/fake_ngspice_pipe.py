#!/usr/bin/env python3
"""A stand-in for ngspice's pipe mode (`ngspice -p deck.sp`) in tests/test_search_run.py.

It answers `-v` like ngspice-45. In pipe mode it reads commands from stdin: `echo TEXT` prints TEXT,
`tran STEP STOP ...` remembers STOP, and `write FILE v(a) ...` writes a raw file whose time runs from 0
to STOP and whose vectors hold FAKE_LEVEL (volts, default 1.2). FAKE_PIPE picks a fault: error (an error
line at the first tran), die (exits at the second tran), missing (the last vector left out), garbled (the
raw file cut short), silent (no answer to the first tran, as a hung run).
"""
import os
import struct
import sys
import time

if sys.argv[1:2] == ["-v"]:
    print("******\n** ngspice-45 : Circuit level simulation program\n** (pipe-mode stand-in)\n******")
    sys.exit(0)

mode = os.environ.get("FAKE_PIPE", "good")
level = float(os.environ.get("FAKE_LEVEL", "1.2"))
stop = 1e-9
trans = 0


def out(line: str) -> None:
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


for raw in sys.stdin:
    line = raw.strip()
    words = line.split()
    if not words:
        continue
    out(f"ngspice {trans} -> {line}")
    if words[0] == "echo":
        out(" ".join(words[1:]))
    elif words[0] == "tran":
        trans += 1
        stop = float(words[2])
        if mode == "error":
            out("Error: timestep too small; time = 1e-10, timestep = 1e-25: trouble with node x1.net3")
        if mode == "die" and trans == 2:
            sys.exit(1)
        if mode == "silent":
            time.sleep(3600)
    elif words[0] == "write":
        names = ["time"] + [w.lower() for w in words[2:]]
        if mode == "missing":
            names = names[:-1]
        t = [0.0, stop / 2, stop]
        head = ["Title: stand-in", "Date: Thu Jan  1 00:00:00  2026", "Plotname: Transient Analysis",
                "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(t)}", "Variables:"]
        head += [f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}" for k, n in enumerate(names)]
        head.append("Binary:")
        body = b"".join(struct.pack("<" + "d" * len(names), x, *([level] * (len(names) - 1))) for x in t)
        data = ("\n".join(head) + "\n").encode() + body
        if mode == "garbled":
            data = data[:-12]
        with open(words[1], "wb") as f:
            f.write(data)
    elif words[0] == "quit":
        break
