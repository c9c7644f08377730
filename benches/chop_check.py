# ----------------------------------------------------------------------------
# chop_check.py
# Cancellation check of the op-amp's and comparators' choppers
# ----------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/chop_check"
LIMIT = 1
PARALLEL = 8

# The system record's 500 ns halves hold about ten edges, of which its
# pattern (M = 2) covers four, so about half of each half stays unchopped.
# The long record has 5 us halves over two periods, the same counted time,
# where a pattern of M = 1 covers 90 edges of about 98.
RECORDS = {"record": (2, []),
           "long":   (1, ["--at", "act_period_ns=5000"])}

GROUPS = {"opamp": {"record": "tests/cases/opamp_test_source.patch",
                    "long":   "tests/cases/opamp_test_source_long.patch"},
          "comp":  {"record": "tests/cases/comp_test_source.patch",
                    "long":   "tests/cases/comp_test_source_long.patch"}}

# The comparator patches run the core from its schematic, so their clean runs
# take the same configuration from the patch and nothing else.
CLEAN_PART = {"comp": "signoff/fesga.toml"}

COMP = "ip/fesga_comp.spice"
COMP_TEST = "ip/fesga_comp_test.spice"


# ---------------------------------------------------------------- patched copy
def patch_part(text, name):
    """The section of a unified diff that changes the file name."""
    sections = re.split(r"^(?=--- )", text, flags=re.M)
    found = [part for part in sections if re.match(rf"--- \S+\n\+\+\+ b/{re.escape(name)}\s", part)]
    if len(found) != 1:
        raise SystemExit(f"chop_check: the patch changes {name} {len(found)} times, 1 expected")
    return found[0]


def device_lines(text):
    lines = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and not line.startswith("*"):
            lines.append(words)
    return lines


def check_comp_copy(tree, patch):
    """Refuse a test comparator that no longer matches fesga_comp but for its source.

    The patch carries a whole copy of the comparator, which would otherwise
    keep testing an old design once fesga_comp.spice changes.
    """
    test = (tree / COMP_TEST).read_text()
    test = test.replace("fesga_comp_test", "fesga_comp").replace("g1_test", "g1")
    kept = [words for words in device_lines(test) if words[0] != "vtest"]
    if kept != device_lines((tree / COMP).read_text()):
        raise SystemExit(f"chop_check: the test comparator of {patch} differs from {COMP}")


def patched_tree(name, patch, part=None):
    tree = WORK / name
    if tree.exists():
        shutil.rmtree(tree)
    # Untracked files go in as well, so the copy is the working tree.
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for path in files + ["build/gds/fesga_core.gds"]:
        if not (ROOT / path).is_file():
            continue
        target = tree / path
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / path, target)

    text = (ROOT / patch).read_text()
    if part is not None:
        text = patch_part(text, part)
    run = subprocess.run(["patch", "-p1", "--quiet", "--forward"], cwd=tree, input=text,
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise SystemExit(f"chop_check: {patch} does not apply to the copy\n{run.stdout}{run.stderr}")
    if part is None and (tree / COMP_TEST).exists():
        check_comp_copy(tree, patch)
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


# ---------------------------------------------------------------- runs and verdict
def group_runs(group):
    runs = {}
    for record, (chopped_edges, extra) in RECORDS.items():
        patch = GROUPS[group][record]
        source = patched_tree(f"{group}_{record}_source", patch)
        if group in CLEAN_PART:
            clean = patched_tree(f"{group}_{record}_clean", patch, CLEAN_PART[group])
        else:
            clean = ROOT
        for label, tree in (("clean", clean), ("source", source)):
            for mode, edges in (("chopped", chopped_edges), ("unchopped", 0)):
                runs[f"{group}_{record}_{label}_{mode}"] = (tree, edges, extra)
    return runs


def main():
    parser = argparse.ArgumentParser(description="Chop check on the system bench at tt")
    parser.add_argument("--group", choices=sorted(GROUPS), action="append",
                        help="run only this group (may be given twice)")
    args = parser.parse_args()
    groups = list(dict.fromkeys(args.group or GROUPS))

    WORK.mkdir(parents=True, exist_ok=True)
    runs = {}
    for group in groups:
        runs.update(group_runs(group))
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {name: pool.submit(system_count, tree, name, edges, extra)
                   for name, (tree, edges, extra) in runs.items()}
        counts = {name: future.result() for name, future in futures.items()}

    lines = [f"{name}_count = {count}" for name, count in counts.items()]
    failed = []
    for group in groups:
        for record in RECORDS:
            for mode in ("chopped", "unchopped"):
                key = f"{group}_{record}"
                moved = counts[f"{key}_source_{mode}"] - counts[f"{key}_clean_{mode}"]
                lines.append(f"{key}_move_{mode}_counts = {moved}")
                if mode == "chopped" and abs(moved) > LIMIT:
                    failed.append(f"{key} {moved}")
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
