import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import spicerun  # noqa: E402

STEPPING_FIRST = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.xvco.nsp0_2#t

Note: Dynamic gmin stepping completed
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
"""

SINGULAR_FIRST = """tfirst              =  9.226898e-10
Warning: singular matrix:  check node n.xvco.nsp0_1#t

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
tlast               =  2.446576e-09
"""


def failed(text, recovery):
    return spicerun.FAILURES.search(spicerun.unrecovered(text) if recovery else text) is not None


def test_recovered_thermal_node_passes_only_when_asked():
    for text in (STEPPING_FIRST, SINGULAR_FIRST):
        assert failed(text, recovery=False)
        assert not failed(text, recovery=True)


def test_several_thermal_nodes_in_one_stepping_pass():
    text = STEPPING_FIRST.replace("n.xvco.nsp0_2#t\n", "n.xhi.n260#t\nWarning: singular matrix:  check node n.xlo.n260#t\n")
    assert failed(text, recovery=False)
    assert not failed(text, recovery=True)
    mixed = text.replace("n.xlo.n260#t", "xlo.lo_qb")
    assert failed(mixed, recovery=True)


def test_circuit_node_or_branch_still_fails():
    circuit = STEPPING_FIRST.replace("n.xvco.nsp0_2#t", "xprescaler.n3")
    branch = STEPPING_FIRST.replace("check node n.xvco.nsp0_2#t", "check nodes n.xvff.n25#t and vpwr#branch")
    assert failed(circuit, recovery=True)
    assert failed(branch, recovery=True)


def test_stepping_that_never_completes_still_fails():
    unfinished = STEPPING_FIRST.replace("Note: Dynamic gmin stepping completed", "Note: Dynamic gmin stepping failed")
    assert failed(unfinished, recovery=True)
    later = SINGULAR_FIRST.replace("Note: Starting dynamic gmin stepping\n", "Doing analysis at TEMP = 25\n")
    assert failed(later, recovery=True)


def test_other_failures_are_kept():
    text = STEPPING_FIRST + "Error: no convergence in transient\n"
    assert failed(text, recovery=True)


SOURCE_STEPPED = """Note: Starting spice3 gmin stepping
Warning: singular matrix:  check node n.xmcounter.n77#t

Warning: singular matrix:  check node n.xmcounter.n77#t

Warning: spice3 gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
"""


def test_source_stepping_after_thermal_nodes_passes_only_when_asked():
    assert failed(SOURCE_STEPPED, recovery=False)
    assert not failed(SOURCE_STEPPED, recovery=True)


def test_source_stepping_does_not_excuse_a_circuit_node_or_a_failed_step():
    circuit = SOURCE_STEPPED.replace("n.xmcounter.n77#t\n\nWarning: spice3", "xmcounter.q3\n\nWarning: spice3")
    assert failed(circuit, recovery=True)
    unfinished = SOURCE_STEPPED.replace("Note: Source stepping completed", "Warning: source stepping failed")
    assert failed(unfinished, recovery=True)


def test_stop_reason_names_the_stop_and_the_log_only():
    error = spicerun.SimulationError("/r/search.sp: doAnalyses: TRAN:  Timestep too small; time = 2.5e-08,"
                                     " timestep = 2.5e-22: trouble with node \"ref_in\" (see /r/search.log)")
    assert spicerun.stop_reason(error) == "stopped with a time step too small (log /r/search.log)"
    singular = spicerun.SimulationError("/r/a.sp: Warning: singular matrix:  check node x.n1 (see /r/a.log)")
    assert spicerun.stop_reason(singular) == "stopped with a singular matrix (log /r/a.log)"
    assert spicerun.stop_reason(spicerun.SimulationError("no log here")) == "stopped with an error"
