import pytest

from heath import spice


@pytest.fixture
def signoff_header():
    """A slow-corner header as signoff writes it, with the kit under PDK_ROOT."""
    model = spice.pdk_root() / "asap7" / "models" / "ngspice" / "7nm_SS.pm"
    return f"* ss\n.include {model}\n.option seed=1 \n.temp 105\n.param vdd=0.665\n"
