import pytest


@pytest.fixture
def fake_ngspice():
    """A script named ngspice that runs the given shell body; returns its folder for PATH."""
    def make(folder, body):
        folder.mkdir()
        script = folder / "ngspice"
        script.write_text("#!/bin/sh\n" + body + "\n")
        script.chmod(0o755)
        return str(folder)
    return make
