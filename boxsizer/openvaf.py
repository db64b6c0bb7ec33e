# Verilog-A models through OpenVAF

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ESCAPE = re.compile(r"\x1b\[[0-9;]*m")


class VerilogAError(RuntimeError):
    """A model that can't be written, compiled or read back, with the file named."""


def compile_model(source, output):
    """Compile a Verilog-A file into an OSDI library with OpenVAF, raising with its own message on failure."""
    source, output = Path(source), Path(output)
    if not source.is_file():
        raise VerilogAError(f"{source}: no such Verilog-A file")
    program = shutil.which("openvaf")
    if program is None:
        raise VerilogAError(f"{source}: openvaf is not on PATH, so the model can't be compiled")
    output.parent.mkdir(parents=True, exist_ok=True)

    # Write beside the target and rename, so that a failed build leaves no library behind
    handle, temporary = tempfile.mkstemp(prefix=f".{output.name}.", dir=output.parent)
    os.close(handle)
    try:
        try:
            done = subprocess.run([program, str(source), "-o", temporary], stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True, errors="replace", timeout=300)
        except subprocess.TimeoutExpired:
            raise VerilogAError(f"{source}: openvaf ran longer than 300 s") from None
        message = ESCAPE.sub("", (done.stdout + done.stderr)).strip()
        if done.returncode != 0:
            raise VerilogAError(f"{source}: openvaf exited with {done.returncode}:\n{message or 'no message'}")
        if not Path(temporary).stat().st_size:
            raise VerilogAError(f"{source}: openvaf wrote an empty library")
        os.chmod(temporary, 0o644)
        os.replace(temporary, output)
    finally:
        Path(temporary).unlink(missing_ok=True)
    return message
