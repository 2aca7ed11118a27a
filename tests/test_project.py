# Project file checks

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def pending_rows():
    # Read every row that is not blank or a comment
    text = (ROOT / "signoff" / "pending").read_text()
    return [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def test_pending_rows_have_key_and_reason():
    rows = pending_rows()
    print(f"{len(rows)} pending rows")
    assert rows
    for row in rows:
        fields = row.split(None, 1)
        assert len(fields) == 2, f"no reason: {row!r}"
        key, reason = fields
        assert ":" in key, f"key is not NAME:CHECK: {key!r}"
        assert len(reason.split()) >= 3, f"reason is under three words: {row!r}"


def test_pending_keys_are_unique():
    keys = [row.split(None, 1)[0] for row in pending_rows()]
    assert len(keys) == len(set(keys))


def test_fault_patches_say_deliberate():
    patches = sorted((ROOT / "tests" / "faults").glob("*.patch"))
    assert patches
    for patch in patches:
        print(f"checking {patch.name}")
        first = patch.read_text().splitlines()[0]
        assert "deliberate test bug" in first.lower(), patch.name
