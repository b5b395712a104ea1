"""Named checks of the logic bench, each kept as a line in the file that LOGIC_CHECKS names."""

import json
import os


class Checks:
    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.failed = []
        path = os.environ.get("LOGIC_CHECKS")
        if not path:
            raise RuntimeError("LOGIC_CHECKS is not set: the bench has nowhere to record its checks")
        self.path = path

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        with open(self.path, "a") as handle:
            handle.write(json.dumps({"case": self.case, "check": name, "passed": passed,
                                     "detail": str(detail)}) + "\n")
        (self.log.info if passed else self.log.error)(
            "%s %s: %s %s", "pass" if passed else "MISS", self.case, name, detail)
        if not passed:
            self.failed.append(name)
        return passed

    def close(self):
        assert not self.failed, f"{self.case}: {', '.join(self.failed)}"
