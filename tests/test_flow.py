import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_flow_script_fails_without_the_flow():
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run(["bash", "flow/run.sh"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "FLOW_HOME" in result.stderr
