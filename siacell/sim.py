import sys
from pathlib import Path
from xml.etree import ElementTree

from .spice import CELL_LIBRARY, KIT, SimulationError, kit_file

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sim"


def kit_models(library=CELL_LIBRARY, kit=KIT):
    """Functional Verilog models of a standard-cell library, where they lie in the kit."""
    return [kit_file("libs.ref", library, "verilog", name, kit=kit) for name in ("primitives.v", f"{library}.v")]


# the kit models need FUNCTIONAL for the branch without specify blocks and
# UNIT_DELAY defined (empty is zero delay) for the flip-flop primitives
KIT_DEFINES = {"FUNCTIONAL": "", "UNIT_DELAY": ""}


def count_results(results):
    """Tests run and tests failed in a cocotb results file."""
    if not Path(results).is_file():
        raise SimulationError(f"simulation ended without results ({results})")
    ran = failed = 0
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        if case.find("skipped") is not None:
            continue
        ran += 1
        if case.find("failure") is not None or case.find("error") is not None:
            failed += 1
    return ran, failed


def run(name, sources, toplevel, test_module, testcase=None, defines=None, includes=(), extra_env=None, seed=1):
    """Build the sources with Icarus Verilog and run a cocotb test module on them in build/sim/NAME.

    test_module is a module name or the path of its .py file. Returns the number of tests run,
    and raises SimulationError when a test fails or none ran.
    """
    from cocotb_tools.runner import get_runner

    sources = [Path(source).resolve() for source in sources]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise FileNotFoundError(f"sources not found: {', '.join(missing)}")

    folder = BUILD / name
    module = str(test_module)
    search = []
    if module.endswith(".py"):
        search = [str(Path(module).resolve().parent)]
        module = Path(module).stem

    runner = get_runner("icarus")
    try:
        runner.build(
            sources=sources,
            hdl_toplevel=toplevel,
            build_dir=folder,
            defines=dict(defines or {}),
            includes=[Path(include).resolve() for include in includes],
            timescale=("1ns", "1ps"),
            clean=True,
        )
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"{name}: build failed ({error})") from None

    # the runner hands sys.path to the simulator as PYTHONPATH
    results = folder / "results.xml"
    sys.path[:0] = search
    try:
        runner.test(
            test_module=module,
            hdl_toplevel=toplevel,
            build_dir=folder,
            testcase=testcase,
            seed=seed,
            extra_env=dict(extra_env or {}),
            results_xml=str(results),
        )
    except (RuntimeError, SystemExit) as error:
        if not results.is_file():
            raise SimulationError(f"{name}: simulation failed ({error})") from None
    finally:
        del sys.path[: len(search)]

    ran, failed = count_results(results)
    if failed:
        raise SimulationError(f"{name}: {failed} of {ran} tests failed, see {results}")
    if ran == 0:
        raise SimulationError(f"{name}: no test ran")
    return ran
