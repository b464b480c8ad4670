import json
import os
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

from cocotb_tools.runner import get_runner

from benches.logic import sequencer_tb

COCOTB_SEED = 1


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


def figures_of(text):
    return {match[1]: int(match[2]) for match in re.finditer(r"^(\w+) = (-?\d+)$", text, re.MULTILINE)}


def reset_test(root, work):
    binary = work / "reset_tb"
    sources = [str(root / "benches/logic/reset_tb.sv"), str(root / "rtl/stim_sequencer.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        fail(f"reset test did not compile:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (work / "reset_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "reset test done" not in result.stdout:
        fail(f"reset test did not finish, log in {work / 'reset_tb.log'}")
    figures = figures_of(result.stdout)
    for name in ("unknown_in_reset", "unknown_after_release"):
        if name not in figures:
            fail(f"reset test printed no {name}")
    return figures


def testbench(root, work):
    build = work / "cocotb"
    records = work / "records.jsonl"
    records.unlink(missing_ok=True)
    results = work / "results.xml"
    runner = get_runner("icarus")
    try:
        runner.build(sources=[root / "rtl/stim_sequencer.sv"], hdl_toplevel="stim_sequencer",
                     build_dir=build, log_file=work / "build.log")
        runner.test(test_module="benches.logic.sequencer_tb", hdl_toplevel="stim_sequencer",
                    build_dir=build, test_dir=build, results_xml=str(results), seed=COCOTB_SEED,
                    log_file=work / "cocotb.log",
                    extra_env={"PYTHONPATH": str(root), "LOGIC_RECORDS": str(records)})
    except SystemExit as error:
        fail(f"cocotb run stopped ({error.code}), log in {work / 'cocotb.log'}")
    if not results.is_file():
        fail("cocotb left no results")

    # Every case must have run to its end. One that failed only its checks has written its record.
    ran = {case.get("name"): case for case in ElementTree.parse(results).getroot().iter("testcase")}
    done = {}
    if records.is_file():
        for line in records.read_text().splitlines():
            record = json.loads(line)
            done[record["case"]] = record
    missing = [name for name in sequencer_tb.CASES if name not in ran or name not in done]
    if missing:
        fail(f"cases that did not run to their end: {', '.join(missing)}, log in {work / 'cocotb.log'}")
    return [done[name] for name in sequencer_tb.CASES]


def main():
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()

    reset = reset_test(root, work)
    print(f"unknown_in_reset = {reset['unknown_in_reset']}")
    print(f"unknown_after_release = {reset['unknown_after_release']}")
    print(f"unknown_outputs = {reset['unknown_in_reset'] + reset['unknown_after_release']}")

    records = testbench(root, work)
    for record in records:
        for message in record["messages"]:
            print(f"{record['case']}: {message}", file=sys.stderr)
    print(f"cases = {len(records)}")
    print(f"pulses = {sum(record['pulses'] for record in records)}")
    print(f"cycles = {sum(record['cycles'] for record in records)}")
    print(f"checks = {sum(record['checks'] for record in records)}")
    print(f"failures = {sum(record['failures'] for record in records)}")


if __name__ == "__main__":
    main()
