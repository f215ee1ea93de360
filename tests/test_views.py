import pathlib

import pytest

from benches import views

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_the_main_configuration_names_its_drawn_cells():
    extracted, schematic = views.views(ROOT / "signoff" / "puck_fold.toml")
    assert "pf_transconductor" in extracted and "pf_switch_pair" in extracted
    assert "pf_load" in schematic and "pf_load" not in extracted
    assert len(extracted) + len(schematic) == 9


def test_a_drawn_cell_outside_the_list_is_refused(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text('[library]\ncells = ["a", "b"]\n[[cell]]\nname = "c"\nlayout = "c.gds"\n')
    with pytest.raises(ValueError):
        views.views(path)


def test_a_missing_or_garbled_configuration_fails(tmp_path, capsys):
    assert views.main(["views", str(tmp_path / "none.toml")]) == 1
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[library\ncells = \n")
    assert views.main(["views", str(garbled)]) == 1
