import re
import shutil
import subprocess
from pathlib import Path

ERROR_PATTERNS = [
    re.compile(r"^Error"),
    re.compile(r"^\s*error:", re.IGNORECASE),
    re.compile(r"Timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"Can't evaluate", re.IGNORECASE),
    re.compile(r"Undefined parameter", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"\bmeas(ure)?\b.*\bfailed", re.IGNORECASE),
]

VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def error_line(log_text):
    """Return the first log line that reports an ngspice error, or None."""
    for line in log_text.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            return line.strip()
    return None


def run(deck_text, folder, name, timeout_s=None):
    """Run a deck in ngspice batch mode and return the log text."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH, install it or add its folder to PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    messages = folder / f"{name}.err"
    deck.write_text(deck_text)

    # Notes on stderr land in the middle of printed lines when both streams share a file.
    with open(log, "w") as log_file, open(messages, "w") as message_file:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                    stdout=log_file, stderr=message_file,
                                    timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"{deck}: ngspice ran longer than {timeout_s} s") from None
    log_text = log.read_text(errors="replace") + "\n" + messages.read_text(errors="replace")

    offending = error_line(log_text)
    if result.returncode != 0:
        if offending is None:
            lines = [line.strip() for line in log_text.splitlines() if line.strip()]
            offending = lines[-1] if lines else "(empty log)"
        raise RuntimeError(f"{deck}: ngspice exit code {result.returncode}: {offending}")
    if offending is not None:
        raise RuntimeError(f"{deck}: {offending}")
    return log_text


def values(log_text):
    """Return the name = number lines of a log as name -> float, last one winning."""
    found = {}
    for line in log_text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
