import os
import sys
import tempfile

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "layout"))
from schematic import LayoutError, read_schematic  # noqa: E402

# cases folder from klayout's -rd cases=..., or the project's
cases = globals().get("cases", "tests/cases/layout")
problems = {}


def check(name, condition, what):
    if not condition:
        problems.setdefault(name, []).append(what)


def fails(name, path, message):
    try:
        read_schematic(path, "shoclk_ring")
    except LayoutError as error:
        check(name, message in str(error), f"message lacks '{message}': {error}")
        return
    check(name, False, "read without a failure")


def written(text):
    handle, path = tempfile.mkstemp(suffix=".sp")
    with os.fdopen(handle, "w") as file:
        file.write(text)
    return path


def known_sizes(name):
    ports, sizes = read_schematic(os.path.join(cases, "ring_sizes.sp"), "shoclk_ring")
    check(name, ports == ["vdd", "vss", "pd", "nsum"], f"ports {ports}")
    check(name, set(sizes) == {"xnref", "xoff", "xpref"}, f"devices {sorted(sizes)}")
    expected = {"xnref": ("nmos", 224.0, 0.52, 56), "xoff": ("nmos", 0.5, 0.13, 1), "xpref": ("pmos", 2.0, 0.13, 2)}
    for device, (kind, w, l, ng) in expected.items():
        got = sizes.get(device)
        check(name, got is not None and got[0] == kind and got[3] == ng
              and abs(got[1] - w) < 1e-9 and abs(got[2] - l) < 1e-9, f"{device}: {got}, expected {kind, w, l, ng}")


def refused(name):
    fails(name, os.path.join(cases, "ring_garbled.sp"), "ring_garbled.sp line 3: '56uu' is no length")
    fails(name, os.path.join(cases, "no_such_file.sp"), "No such file")
    head = ".subckt shoclk_ring vdd vss nsum\n"
    good = "xnref nsum nsum vss vss sg13_lv_nmos w=4u l=0.52u ng=1\n"
    broken = {
        "multiplier": (head + good.replace("ng=1", "m=2") + ".ends\n", "'m=2' is not one of w, l and ng"),
        "model": (head + good.replace("sg13_lv_nmos", "sg13_hv_nmos") + ".ends\n", "the model sg13_hv_nmos"),
        "no ends": (head + good, "shoclk_ring has no .ends"),
        "no cell": (good, "no .subckt shoclk_ring"),
        "twice": (head + good + good + ".ends\n", "xnref given twice"),
        "no fingers": (head + good.replace("ng=1", "ng=0") + ".ends\n", "ng=0"),
        "no width": (head + good.replace("w=4u ", "") + ".ends\n", "lacks w or l"),
        "short line": (head + "xnref nsum nsum vss\n.ends\n", "not a device line"),
        "resistor": (head + "rbias nsum vss 1k\n.ends\n", "not a device line"),
    }
    for what, (text, message) in broken.items():
        path = written(text)
        fails(f"{name}: {what}", path, message)
        os.remove(path)


tests = (known_sizes, refused)
for test in tests:
    try:
        test(test.__name__)
    except Exception as error:
        check(test.__name__, False, f"exception: {error!r}")
    print(("fail        " if any(k.startswith(test.__name__) for k in problems) else "pass        ") + test.__name__)
for name, found in problems.items():
    for what in found:
        print(f"            {name}: {what}")
failed = len({k.split(":")[0] for k in problems})
print(f"{len(tests) - failed} passed, {failed} failed")
sys.exit(1 if failed else 0)
