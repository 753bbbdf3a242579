import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# headroom copy -> OTA device it stands for
REPLICAS = {
    "xrep_inn": "xinn",
    "xrep_inp": "xinp",
    "xrep_tail": "xtail",
    "xrep_mirror_diode": "xmirror_diode",
    "xrep_mirror": "xmirror",
    "xrep_driver": "xdriver",
    "xrep_load": "xload",
}


def devices(text):
    """Kit model and size parameters of each x line, by instance name."""
    found = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        sizes = dict(re.findall(r"(\w+)=(\S+)", line))
        found[words[0]] = (model, sizes)
    return found


def mismatches(bench_text, ota_text):
    bench, ota = devices(bench_text), devices(ota_text)
    wrong = []
    for copy, original in REPLICAS.items():
        if copy not in bench or original not in ota:
            wrong.append(f"{copy} or {original} is missing")
        elif bench[copy] != ota[original]:
            wrong.append(f"{copy} {bench[copy]} differs from {original} {ota[original]}")
    return wrong


def test_headroom_copies_match_the_ota():
    bench = (ROOT / "benches" / "headroom.sp").read_text()
    ota = (ROOT / "spice" / "visnel_ota.spice").read_text()
    assert mismatches(bench, ota) == []


def test_a_resized_device_is_caught():
    bench = (ROOT / "benches" / "headroom.sp").read_text()
    ota = (ROOT / "spice" / "visnel_ota.spice").read_text()
    resized = re.sub(r"^(xmirror first mirror .*?) w=24 ", r"\1 w=12 ", ota, flags=re.M)
    assert resized != ota
    wrong = mismatches(bench, resized)
    assert len(wrong) == 1 and wrong[0].startswith("xrep_mirror ")


def test_a_missing_device_is_caught():
    ota = (ROOT / "spice" / "visnel_ota.spice").read_text()
    assert mismatches("", ota) != []
