import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRATCH = ROOT / "build" / "cosim"


def test_register_in_ngspice_resets_and_latches():
    shutil.rmtree(SCRATCH, ignore_errors=True)
    SCRATCH.mkdir(parents=True)
    for name in ("storb_trim_reg_cosim.v", "storb_trim_reg.sv"):
        shutil.copy(ROOT / "rtl" / name, SCRATCH)
    shutil.copy(ROOT / "benches" / "load_cosim_check.sp", SCRATCH)

    subprocess.run(["ngspice", "vlnggen", "--", "-sv", "storb_trim_reg_cosim.v", "storb_trim_reg.sv"],
                   cwd=SCRATCH, check=True, capture_output=True, timeout=600)
    assert (SCRATCH / "storb_trim_reg_cosim.so").is_file()

    result = subprocess.run(["ngspice", "-b", "load_cosim_check.sp"], cwd=SCRATCH, check=True,
                            capture_output=True, text=True, timeout=600)
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert float(found["code_reset"]) == 128
    assert float(found["code_shifted"]) == 128
    assert float(found["code_latched"]) == 0x5A
    assert abs(float(found["sdo_shifted"])) < 0.1
