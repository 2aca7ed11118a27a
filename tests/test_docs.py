"""Committed delay table and datasheets against the ones written from the committed Liberty"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "doc"


def pages():
    committed = sorted((ROOT / "doc" / "cells").glob("*.rst"))
    return [("delays.rst", ROOT / "doc" / "delays.rst", BUILT / "delays.rst")] + \
        [(path.name, path, BUILT / "cells" / path.name) for path in committed]


@pytest.mark.parametrize("name, committed, built", pages(), ids=[page[0] for page in pages()])
def test_page_is_current(name, committed, built):
    if not built.is_file():
        pytest.fail(f"{built}: not written (run make doc-build)")
    print(f"comparing {committed.relative_to(ROOT)} with {built.relative_to(ROOT)}")
    assert committed.read_text() == built.read_text(), \
        f"{committed.relative_to(ROOT)} is stale: run make doc and commit it"


def test_every_built_page_is_committed():
    built = {path.name for path in (BUILT / "cells").glob("*.rst")}
    committed = {path.name for path in (ROOT / "doc" / "cells").glob("*.rst")}
    assert built, f"{BUILT / 'cells'}: no pages (run make doc-build)"
    assert built == committed, f"pages not committed: {sorted(built - committed)}; committed but not written: {sorted(committed - built)}"
