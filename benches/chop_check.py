# ----------------------------------------------------------------------------
# chop_check.py
# Cancellation check of the op-amp's chopper
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/chop_check"
LIMIT = 1

# The system record's 500 ns halves hold about ten edges, of which its
# pattern (M = 2) covers four, so about half of each half stays unchopped.
# The long record has 5 us halves over two periods, the same counted time,
# where a pattern of M = 1 covers 90 edges of about 98.
RECORDS = {"record": ("tests/cases/opamp_test_source.patch", 2, []),
           "long":   ("tests/cases/opamp_test_source_long.patch", 1,
                      ["--at", "act_period_ns=5000"])}


# ---------------------------------------------------------------- patched copy
def patched_tree(record, patch):
    tree = WORK / f"patched_{record}"
    if tree.exists():
        shutil.rmtree(tree)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.split()
    for name in files + ["build/gds/fesga_core.gds"]:
        target = tree / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / patch)], cwd=tree, check=True)
    return tree


# ---------------------------------------------------------------- system bench
def system_count(tree, name, chop_edges, extra):
    out = WORK / name
    run = subprocess.run(["signoff", "sim", "signoff/fesga.toml", "system", "--corner", "tt",
                          "--samples", "0", "-j", "1", "--out", str(out),
                          "--at", f"chop_edges={chop_edges}", *extra],
                         cwd=tree, capture_output=True, text=True)
    (WORK / f"{name}.log").write_text(run.stdout + run.stderr)
    logs = list(out.glob("spec/system/tt*/command.log"))
    text = logs[0].read_text() if logs else ""
    found = re.findall(r"^count = (-?\d+)$", text, re.M)
    if len(found) != 1:
        raise SystemExit(f"chop_check: run {name} latched no count, see {WORK / name}.log")
    return int(found[0])


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    runs = {}
    for record, (patch, chopped_edges, extra) in RECORDS.items():
        tree = patched_tree(record, patch)
        for source, where in (("clean", ROOT), ("source", tree)):
            for mode, edges in (("chopped", chopped_edges), ("unchopped", 0)):
                runs[f"{record}_{source}_{mode}"] = (where, edges, extra)
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(system_count, where, name, edges, extra)
                   for name, (where, edges, extra) in runs.items()}
        counts = {name: future.result() for name, future in futures.items()}

    lines = [f"{name}_count = {count}" for name, count in counts.items()]
    failed = []
    for record in RECORDS:
        for mode in ("chopped", "unchopped"):
            moved = counts[f"{record}_source_{mode}"] - counts[f"{record}_clean_{mode}"]
            lines.append(f"{record}_move_{mode}_counts = {moved}")
            if mode == "chopped" and abs(moved) > LIMIT:
                failed.append(f"{record} {moved}")
    if failed:
        lines.append(f"chop_check: FAIL, the test source moves the chopped count by more than "
                     f"{LIMIT} ({', '.join(failed)})")
    else:
        lines.append("chop_check: PASS")
    (WORK / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
