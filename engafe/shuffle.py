# ---------------------------------------------------------------------------------------
# shuffle.py  power-ups on shuffled orders of the extracted stack
# ---------------------------------------------------------------------------------------
"""python3 -m engafe.shuffle [--corners C ...] [--seeds N ...]

For each corner, one signoff run of the isupply bench gives the corner's header and the
canonical netlist. For each seed the extracted stack's elements are then written in a
seeded random order under random names, as another Magic run may write them, and the
power-up and the isupply deck are run on that netlist. A convergence that depends on the
order of the elements is a fragile circuit edge, so every case must finish its power-up on
the first step setting and its deck on the first start set.
"""

import argparse
import os
import random
import shutil
import subprocess
import sys
import time

from engafe import bench, post

ROOT = bench.ROOT
CONFIG = "signoff/eng_afe.toml"
OUT = os.path.join(ROOT, "build", "shuffle")
DECK = "isupply"


class ShuffleError(RuntimeError):
    """A case that cannot be set up."""


def signoff_run_folder(corner):
    """Header and netlist of the corner from one `signoff sim` of the isupply bench."""
    cmd = ["signoff", "sim", CONFIG, DECK, "--corner", corner]
    try:
        proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise ShuffleError("signoff is not on PATH") from None
    folder = os.path.join(ROOT, "build", "signoff", f"eng_afe.sim.{DECK}", "spec", DECK, corner)
    for name in ("header.spice", "cells.spice"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise ShuffleError(f"{' '.join(cmd)} left no {name} in {folder}:\n{proc.stdout[-2000:]}"
                               f"{proc.stderr[-2000:]}")
    return folder, proc.returncode, proc.stdout


def shuffled_netlist(cells, out, seed, cell="stack"):
    """cells with the elements of .subckt cell in a seeded random order and renamed."""
    with open(cells) as fh:
        lines = fh.read().split("\n")
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {cell} ")]
    if len(heads) != 1:
        raise ShuffleError(f"{cells}: {len(heads)} definitions of {cell}")
    head = heads[0]
    tail = next((k for k in range(head + 1, len(lines))
                 if lines[k].lower().startswith(".ends")), None)
    if tail is None:
        raise ShuffleError(f"{cells}: {cell} has no .ends")
    body = [line for line in lines[head + 1:tail] if line.strip() and not line.startswith("*")]
    if any(line.startswith("+") for line in body):
        raise ShuffleError(f"{cells}: continuation lines in {cell}; the canonical form has none")
    rng = random.Random(seed)
    rng.shuffle(body)
    names = rng.sample(range(10 ** 6), len(body))
    renamed = [f"{line[0]}{number} {line.split(None, 1)[1]}" for line, number in zip(body, names)]
    with open(out, "w") as fh:
        fh.write("\n".join(lines[:head + 1] + renamed + lines[tail:]))
    return len(body)


def run_case(source, corner, seed):
    folder = os.path.join(OUT, corner, f"seed{seed}")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(source, "header.spice"), folder)
    count = shuffled_netlist(os.path.join(source, "cells.spice"),
                             os.path.join(folder, "cells.spice"), seed)
    env = {"SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
           "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice"),
           "SIGNOFF_DIR": folder}
    os.environ.update(env)
    env = bench.environment()
    bench.write_spiceinit(folder, env["OSDI"])
    start = time.time()
    result = {"corner": corner, "seed": seed, "elements": count}
    try:
        raw = bench.power_up(env, folder)
        result["powerup"] = "retry at 2 us" if os.path.exists(
            os.path.join(folder, "powerup_retry.log")) else "first"
        vdd = bench.vdd_of(env["SIGNOFF_HEADER"])
        bench.compose(os.path.join(ROOT, "benches", f"{DECK}.sp"), env,
                      os.path.join(folder, "run.sp"))
        k = bench.run_from_start(folder, raw, vdd, "run.sp", DECK)
        result["start_set"] = k + 1
        result["idd_ua"] = dict(post.figures(DECK, folder))["idd_ua"]
    except (bench.BenchError, post.PostError) as exc:
        result["error"] = str(exc).split("\n")[0]
    result["seconds"] = round(time.time() - start, 1)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[2])
    parser.add_argument("--corners", nargs="+", default=["fast_cold", "slow_cold"])
    parser.add_argument("--seeds", nargs="+", type=int, default=[1, 2, 3])
    args = parser.parse_args(argv)
    os.makedirs(OUT, exist_ok=True)
    rows, failed = [], False
    for corner in args.corners:
        try:
            source, code, text = signoff_run_folder(corner)
        except ShuffleError as exc:
            print(f"engafe.shuffle: {exc}", file=sys.stderr)
            return 1
        canonical = "canonical order: " + ("met" if code == 0 else f"signoff exited {code}")
        print(f"{corner}: {canonical}")
        for seed in args.seeds:
            result = run_case(source, corner, seed)
            rows.append(result)
            good = "error" not in result and result["powerup"] == "first" \
                and result["start_set"] == 1
            failed |= not good
            print(f"{corner} seed {seed}: " + ", ".join(f"{k}={v}" for k, v in result.items()
                                                     if k not in ("corner", "seed")))
    with open(os.path.join(OUT, "results.txt"), "w") as fh:
        for result in rows:
            fh.write(" ".join(f"{k}={v}" for k, v in result.items()) + "\n")
    print("SHUFFLE " + ("FAIL: a case needed a retry or did not finish" if failed
                        else "PASS: every case on its first step setting and first start set"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
