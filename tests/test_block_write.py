import pytest

from ostprim.primitives import switch

from support import folder_listing


def test_netlist_folder_that_cannot_be_made_leaves_nothing(kit, out_dir):
    (out_dir / "blocker").write_text("")
    with pytest.raises(OSError):
        switch.generate(kit, switch.SwitchParams(), str(out_dir / "cell.gds"), str(out_dir / "blocker" / "cell.spice"))
    assert folder_listing(out_dir) == ["blocker"]


def test_netlist_that_cannot_be_renamed_leaves_nothing(kit, out_dir):
    (out_dir / "cell.spice").mkdir()
    with pytest.raises(OSError):
        switch.generate(kit, switch.SwitchParams(), str(out_dir / "cell.gds"), str(out_dir / "cell.spice"))
    assert folder_listing(out_dir) == ["cell.spice"]
