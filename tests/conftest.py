import os

import pytest

FAILING = "#!/bin/sh\necho 'signoff: cannot read the configuration'\nexit 2\n"


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """put a shell script named signoff first on PATH; by default one that fails as on an unreadable configuration"""
    def install(script=FAILING):
        tools = tmp_path / "bin"
        tools.mkdir(exist_ok=True)
        fake = tools / "signoff"
        fake.write_text(script)
        fake.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return install
