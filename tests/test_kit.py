import os

import pytest

import kit


def fake_kit(root):
    combined = root / "sky130A" / "libs.tech" / "combined"
    for folder in ("continuous", "corners/ss", "corners/ff", "corners/tt", "rescap"):
        (combined / folder).mkdir(parents=True, exist_ok=True)
    names = ["continuous/parameters_fet_%s.spice" % p for p in ("tt", "ss", "ff")]
    names += ["continuous/parameters_%s_%s.spice" % (kind, level)
              for kind in ("res", "cap") for level in ("nom", "low", "high")]
    names += ["continuous/%s.spice" % section for section in kit.SECTIONS]
    for process in ("tt", "ss", "ff"):
        names += ["corners/%s.spice" % process, "corners/%s/specialized_cells.spice" % process]
    for level in ("typical", "low", "high"):
        names += ["rescap/res_%s__cap_%s.spice" % (level, level), "rescap/res_%s__cap_%s__lin.spice" % (level, level)]
    for name in names:
        (combined / name).write_text("* %s\n" % name)
    return combined


def included(lines):
    return [line.split()[1] for line in lines if line.startswith(".include")]


def test_specification_corners(tmp_path):
    combined = fake_kit(tmp_path)
    slow = included(kit.model_lines("ss", str(tmp_path)))
    assert slow[0] == os.path.join(str(combined), "continuous/parameters_fet_ss.spice")
    assert os.path.join(str(combined), "continuous/parameters_res_high.spice") in slow
    assert slow[-1].endswith("rescap/res_high__cap_high__lin.spice")
    fast = included(kit.model_lines("ff", str(tmp_path)))
    assert os.path.join(str(combined), "corners/ff.spice") in fast
    assert fast[-1].endswith("rescap/res_low__cap_low__lin.spice")
    assert included(kit.model_lines("tt", str(tmp_path)))[1].endswith("parameters_res_nom.spice")


def test_crossing_passives(tmp_path):
    fake_kit(tmp_path)
    lines = included(kit.model_lines("ss_low", str(tmp_path)))
    assert lines[0].endswith("parameters_fet_ss.spice") and lines[-1].endswith("res_low__cap_low__lin.spice")
    lines = included(kit.model_lines("ff_high", str(tmp_path)))
    assert lines[0].endswith("parameters_fet_ff.spice") and lines[-1].endswith("res_high__cap_high__lin.spice")


def test_bad_corner_fails(tmp_path):
    fake_kit(tmp_path)
    for name in ("xx", "ss_hot", "", "nokit"):
        with pytest.raises(ValueError):
            kit.model_lines(name, str(tmp_path))
    # sf exists as a name but not in this kit
    with pytest.raises(FileNotFoundError):
        kit.model_lines("sf", str(tmp_path))


def test_no_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit):
        kit.main("tt", str(tmp_path / "tt.spice"))
