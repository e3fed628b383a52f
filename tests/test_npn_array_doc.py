# -----------------------------------------------------------------------------
# test_npn_array_doc.py  the npn_array datasheet's generated tables
# -----------------------------------------------------------------------------
"""The datasheet's generated tables: centroids and strap figures from the build; missing input fails."""
import shutil

import pytest

from sg13pa import design
from sg13pa.hand import npn_array as hand
from sg13pa.hand import npn_array_doc, straps
from sg13pa.prims import npn_array as na


def test_tables_from_the_build(tmp_path):
    text = npn_array_doc.write(tmp_path / "figures.md").read_text()
    # 12 A, 12 B and 12 C, all centred at column 3.5, row 2.5; 6.7 um x and 11.5 um y pitch in t_npn_array
    assert "| t_npn_array | ref (A) | 12 | 3.500, 2.500 | 23.45, 28.75 |" in text
    assert "| t_npn_array | out_a (B) | 12 | 3.500, 2.500 | 23.45, 28.75 |" in text
    assert "| t_npn_array | out_b (C) | 12 | 3.500, 2.500 | 23.45, 28.75 |" in text
    # spreads of the output groups taken together, as the mirror's output
    assert "| 2 (design) | ref 0.90, out 0.90 |" in text
    d = design.load("pa_output")
    f = hand.strap_figures(na.from_design(d), hand.bench(d), design.BUILD_DIR / "layout" / "t_npn_array.straps.json")
    r = f.r_eff_ohm["E"]
    assert f"| t_npn_array | E | {min(r.values()):.2f} to {max(r.values()):.2f} |" in text
    assert "| 2 (design) |" in text and "| 1 |" in text


def test_missing_strap_file_fails(tmp_path):
    layout = tmp_path / "layout"
    layout.mkdir()
    for cell in hand.CELLS:
        shutil.copy(design.BUILD_DIR / "layout" / f"{cell}.straps.json", layout)
    (layout / "t_npn_array.straps.json").unlink()
    with pytest.raises(straps.StrapError, match="no strap file"):
        npn_array_doc.write(tmp_path / "figures.md", layout_dir=layout)
    assert not (tmp_path / "figures.md").exists()
    assert npn_array_doc.main([]) == 2
