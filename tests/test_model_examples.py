import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "model.rst"
CORNERS = ("tt", "slow", "fast")
CORNER_LINE = re.compile(r'^corner = "(tt|slow|fast)"$', re.MULTILINE)


# EXTRACTION

def blocks(text):
    """Every code block as (language, code), in the order of the document."""
    found = []
    lines = text.split("\n")
    index = 0
    while index < len(lines):
        match = re.match(r"^(\s*)\.\. code-block:: (\w+)\s*$", lines[index])
        index += 1
        if not match:
            continue
        indent = len(match.group(1))
        body = []
        while index < len(lines) and (not lines[index].strip() or len(lines[index]) - len(lines[index].lstrip()) > indent):
            body.append(lines[index])
            index += 1
        while body and not body[-1].strip():
            body.pop()
        while body and not body[0].strip():
            body.pop(0)
        if not body:
            raise ValueError(f"empty {match.group(2)} block before line {index}")
        margin = min(len(line) - len(line.lstrip()) for line in body if line.strip())
        found.append((match.group(2), "\n".join(line[margin:] for line in body)))
    return found


def examples(text):
    """Each python example with the lines it must print, each line led by its corner."""
    found = []
    pending = None
    for language, code in blocks(text):
        if language == "python":
            if pending is not None:
                raise ValueError("a python example has no printed lines after it")
            if len(CORNER_LINE.findall(code)) != 1:
                raise ValueError("a python example does not name its corner in one line")
            pending = code
        elif language == "text" and pending is not None:
            printed = {corner: [line for line in code.split("\n") if line.split(" ", 1)[0].rstrip(":") == corner]
                       for corner in CORNERS}
            if not all(printed.values()):
                raise ValueError("an example's printed lines miss a corner")
            found.append((pending, printed))
            pending = None
    if pending is not None:
        raise ValueError("the last python example has no printed lines after it")
    return found


def run(code, corner):
    code = CORNER_LINE.sub(f'corner = "{corner}"', code)
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


# THE DOCUMENT'S EXAMPLES

EXAMPLES = examples(DOCUMENT.read_text())
CASES = [pytest.param(number, corner, id=f"example{number}-{corner}",
                      marks=[pytest.mark.rtl] if "sorqclk.logicbench" in code else [])
         for number, (code, _) in enumerate(EXAMPLES) for corner in CORNERS]


def test_the_document_holds_its_examples():
    codes = [code for code, _ in EXAMPLES]
    assert len(codes) >= 3
    assert any("transient(" in code for code in codes)
    assert any("control.step_response" in code for code in codes)
    assert any("cold_start(" in code for code in codes)


@pytest.mark.parametrize("number, corner", CASES)
def test_example_prints_what_the_document_says(number, corner):
    code, printed = EXAMPLES[number]
    assert run(code, corner) == printed[corner]


# EXTRACTOR ON KNOWN TEXT

GOOD = """
.. code-block:: python

   corner = "tt"
   print(corner, 1)

Prints:

.. code-block:: text

   tt 1
   slow 1
   fast 1
"""


def test_extractor_pairs_code_and_lines():
    [(code, printed)] = examples(GOOD)
    assert code == 'corner = "tt"\nprint(corner, 1)'
    assert printed == {"tt": ["tt 1"], "slow": ["slow 1"], "fast": ["fast 1"]}


def test_a_wrong_printed_figure_fails():
    [(code, printed)] = examples(GOOD.replace("slow 1", "slow 2"))
    assert run(code, "slow") != printed["slow"]
    assert run(code, "fast") == printed["fast"]


@pytest.mark.parametrize("text", [
    GOOD.replace('   corner = "tt"\n', ""),
    GOOD.replace("   fast 1\n", ""),
    GOOD.split("Prints:")[0],
    GOOD.replace("print(corner, 1)", "") .replace('   corner = "tt"\n', ""),
])
def test_a_garbled_example_fails(text):
    with pytest.raises(ValueError):
        examples(text)
