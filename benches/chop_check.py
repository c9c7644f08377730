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
SOURCE_PATCH = ROOT / "tests/cases/opamp_test_source.patch"
CHOPPED_EDGES = 2
LIMIT = 1


# ---------------------------------------------------------------- patched copy
def patched_tree():
    tree = WORK / "patched"
    if tree.exists():
        shutil.rmtree(tree)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.split()
    for name in files + ["build/gds/fesga_core.gds"]:
        target = tree / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(SOURCE_PATCH)], cwd=tree, check=True)
    return tree


# ---------------------------------------------------------------- system bench
def system_count(tree, name, chop_edges):
    out = WORK / name
    run = subprocess.run(["signoff", "sim", "signoff/fesga.toml", "system", "--corner", "tt",
                          "--samples", "0", "-j", "1", "--out", str(out),
                          "--at", f"chop_edges={chop_edges}"],
                         cwd=tree, capture_output=True, text=True)
    (WORK / f"{name}.log").write_text(run.stdout + run.stderr)
    logs = list(out.glob("spec/system/tt/command.log"))
    text = logs[0].read_text() if logs else ""
    found = re.findall(r"^count = (-?\d+)$", text, re.M)
    if len(found) != 1:
        raise SystemExit(f"chop_check: run {name} latched no count, see {WORK / name}.log")
    return int(found[0])


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    tree = patched_tree()
    runs = {"clean_chopped":   (ROOT, CHOPPED_EDGES),
            "clean_unchopped": (ROOT, 0),
            "source_chopped":  (tree, CHOPPED_EDGES),
            "source_unchopped": (tree, 0)}
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(system_count, where, name, edges)
                   for name, (where, edges) in runs.items()}
        counts = {name: future.result() for name, future in futures.items()}

    moved_chopped = counts["source_chopped"] - counts["clean_chopped"]
    moved_unchopped = counts["source_unchopped"] - counts["clean_unchopped"]
    lines = [f"{name}_count = {count}" for name, count in counts.items()]
    lines += [f"move_chopped_counts = {moved_chopped}",
              f"move_unchopped_counts = {moved_unchopped}"]
    if abs(moved_chopped) > LIMIT:
        lines.append(f"chop_check: FAIL, the test source moves the chopped count by "
                     f"{moved_chopped}, limit {LIMIT}")
    else:
        lines.append("chop_check: PASS")
    (WORK / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if abs(moved_chopped) > LIMIT:
        sys.exit(1)


if __name__ == "__main__":
    main()
