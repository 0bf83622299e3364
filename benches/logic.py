"""Logic bench: kasdeg_ctrl in Icarus under cocotb, with the loop model as its plant."""

import json
import os
import pathlib
import shutil
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent


class LogicBenchError(RuntimeError):
    pass


def results(path):
    """Cases that ran to completion and their misses, from the records the cases write."""
    if not path.is_file():
        raise LogicBenchError("no case wrote a record")
    records = []
    for line in path.read_text().splitlines():
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise LogicBenchError(f"garbled record: {line!r}") from None
        if not isinstance(record, dict) or not {"case", "misses"} <= set(record):
            raise LogicBenchError(f"garbled record: {line!r}")
        records.append(record)
    return records


def crashed(junit):
    """Tests that ended in an error other than a recorded miss."""
    tree = ElementTree.parse(junit)
    names = []
    for case in tree.iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            names.append(case.get("name"))
    return names


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/bench/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = pathlib.Path(os.environ.get("LOGIC_RTL", ROOT / "rtl")).resolve()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicBenchError(f"cocotb is not installed: {error}") from None

    sources = sorted(rtl.glob("*.sv"))
    if not sources:
        raise LogicBenchError(f"no RTL in {rtl}")
    record = folder / "cases.jsonl"
    record.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="kasdeg_ctrl", build_dir=folder / "sim", build_args=["-g2012"],
                 always=True, timescale=("1ns", "1ps"))
    sys.path.insert(0, str(ROOT))
    sys.path.insert(0, str(ROOT / "benches"))
    junit = runner.test(hdl_toplevel="kasdeg_ctrl", test_module="logic_cases", build_dir=folder / "sim",
                        test_dir=folder, seed=1,
                        extra_env={"LOGIC_RECORD": str(record), "PYTHONPATH": os.pathsep.join(
                            [str(ROOT), str(ROOT / "benches"), os.environ.get("PYTHONPATH", "")])})

    records = results(record)
    broken = crashed(junit)
    for entry in records:
        for miss in entry["misses"]:
            print(f"miss: {entry['case']}: {miss}", file=sys.stderr)
        for key, value in entry.get("figures", {}).items():
            print(f"note: {entry['case']}: {key} = {value}", file=sys.stderr)
    if broken:
        raise LogicBenchError("case(s) crashed: " + ", ".join(broken))
    reset = [entry for entry in records if entry["case"] == "reset"]
    if len(reset) != 1 or "unknowns" not in reset[0].get("figures", {}):
        raise LogicBenchError("the reset test left no count")
    print(f"failures = {sum(1 for entry in records if entry['misses'])}")
    print(f"cases = {len(records)}")
    print(f"reset_unknowns = {reset[0]['figures']['unknowns']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicBenchError as error:
        print(f"bench logic failed: {error}", file=sys.stderr)
        sys.exit(1)
