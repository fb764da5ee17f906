import shutil
import subprocess
from pathlib import Path


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise SystemExit(f"icarus: {name} is not on PATH")
    return path


def build(folder, top, sources, parameters=None):
    """Compile sources with top as the root into folder/top.vvp, with string parameters of the top set."""
    image = Path(folder) / f"{top}.vvp"
    overrides = [f'-P{top}.{name}="{value}"' for name, value in (parameters or {}).items()]
    result = subprocess.run([_tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image), *overrides,
                             *map(str, sources)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise SystemExit(f"icarus: building {top} failed:\n{result.stdout}{result.stderr}")
    return image


def run(image, arguments=(), timeout_s=600):
    """Run a compiled image and return its output. A fatal message or a non-zero exit fails."""
    folder = Path(image).parent
    try:
        result = subprocess.run([_tool("vvp"), "-n", str(image), *arguments], capture_output=True, text=True,
                                cwd=folder, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"icarus: {image.name} ran longer than {timeout_s} s") from None
    output = result.stdout + result.stderr
    (folder / f"{Path(image).stem}.log").write_text(output)
    if result.returncode != 0 or "FATAL" in output or "VVP ERROR" in output:
        raise SystemExit(f"icarus: {image.name} failed:\n{output[-3000:]}")
    return output
