import configparser
import subprocess
from pathlib import Path

from conftest import ROOT


def test_setuptools_builds_outside_the_build_folder():
    config = configparser.ConfigParser()
    assert config.read(ROOT / "setup.cfg")
    folder = config["build"]["build_base"]
    assert not (ROOT / folder).resolve().is_relative_to(ROOT / "build"), folder
    ignored = subprocess.run(["git", "check-ignore", "-q", f"{folder}/lib/ufleak/cli.py"], cwd=ROOT)
    assert ignored.returncode == 0, f"git does not ignore {folder}"
