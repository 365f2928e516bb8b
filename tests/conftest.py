import os
from pathlib import Path

import pytest


def pytest_configure(config):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not (Path(root) / "ihp-sg13g2").is_dir():
        pytest.exit(f"PDK_ROOT={root} holds no ihp-sg13g2 kit; point PDK_ROOT at the folder with the installed kits",
                    returncode=1)
