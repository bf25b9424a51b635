import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def read(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


def test_the_sf_startup_configuration_simulates_the_cells_of_the_project():
    project, corner = read("lna.toml"), read("startup_sf.toml")
    for key in ("library", "cell", "spice"):
        assert corner[key] == project[key], key
