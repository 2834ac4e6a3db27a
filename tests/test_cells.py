"""The leaf list and the drawn cells' keys of signoff/spidr.toml, held in every other configuration."""

import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPIDR = ROOT / "signoff/spidr.toml"

# configurations that simulate the whole modulator with spidr.toml's leaves
WHOLE = ["benches/modulator.toml", "benches/crossings.toml"]


def read(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def leaves(config):
    return config["library"]["cells"]


def drawn(config):
    """Each cell with a layout, and its layout and extracted keys."""
    library = config.get("library", {})
    cells = {}
    for entry in config.get("cell", []):
        keys = {key: entry[key] for key in ("layout", "extracted") if key in entry}
        cells[entry["name"]] = keys
    if "layout" in library:
        for name in library["cells"]:
            cells.setdefault(name, {}).setdefault("layout", library["layout"].replace("{cell}", name))
    return cells


def test_spidr_draws_its_leaves():
    spidr = read(SPIDR)
    for name, keys in drawn(spidr).items():
        assert name in leaves(spidr)
        assert set(keys) == {"layout", "extracted"}, name


@pytest.mark.parametrize("path", WHOLE)
def test_whole_modulator_configurations(path):
    spidr = read(SPIDR)
    config = read(path)
    assert leaves(config) == leaves(spidr)
    assert drawn(config) == drawn(spidr)


def test_command_benches_take_the_leaves():
    spidr = read(SPIDR)
    for bench in spidr["bench"]:
        if "command" in bench and "cell" in bench:
            assert bench["cell"] == leaves(spidr), bench["name"]


def test_extraction_covers_the_drawn_cells():
    spidr = read(SPIDR)
    extract = drawn(read("layout/extract.toml"))
    for name, keys in drawn(spidr).items():
        assert extract[name]["layout"] == keys["layout"], name


def test_block_configurations():
    spidr = drawn(read(SPIDR))
    blocks = [path for path in sorted((ROOT / "signoff").glob("*.toml"))
              if path.stem in spidr and not path.name.endswith(".limits.toml")]
    assert blocks, "no block configuration of a drawn cell"
    for path in blocks:
        block = drawn(read(path.relative_to(ROOT)))
        assert block[path.stem] == spidr[path.stem], path.name


def test_a_stray_key_is_seen(tmp_path):
    spidr = read(SPIDR)
    name = next(iter(drawn(spidr)))
    stray = dict(spidr)
    stray["cell"] = [dict(entry) for entry in spidr["cell"]]
    for entry in stray["cell"]:
        if entry["name"] == name:
            entry["extracted"] = f"build/extracted/{name}.spice"
    assert drawn(stray) != drawn(spidr)
