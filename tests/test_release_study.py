"""Release study tests"""

import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "benches" / "studies" / "release_shrunk.py"
SPEC = importlib.util.spec_from_file_location("release_shrunk", PATH)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

NETLIST = """.subckt bias_generator vdda vss pd vbp vbn vcasn vcasp
XMREL_VBN vbn release replica_vbn vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=2
XMREL_VBP vbp releaseb replica_vbp vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=2
.ends
"""


def test_shrink_cuts_only_the_release_device():
    text = study.shrink(NETLIST)
    print(text)
    assert "XMREL_VBP vbp releaseb replica_vbp vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1" in text
    assert "XMREL_VBN vbn release replica_vbn vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=2" in text


@pytest.mark.parametrize("broken, message", [
    (NETLIST.replace("XMREL_VBP ", "XMREL_VBQ "), "0 lines of XMREL_VBP"),
    (NETLIST + "XMREL_VBP a b c d sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=2\n", "2 lines of XMREL_VBP"),
    (NETLIST.replace("W=2 nf=1 m=2\n.ends", "nf=1 m=2\n.ends"), "no single W="),
    ("\x00garbled", "0 lines of XMREL_VBP"),
])
def test_shrink_refuses_a_netlist_without_one_clear_device(broken, message):
    with pytest.raises(SystemExit, match=message):
        study.shrink(broken)
