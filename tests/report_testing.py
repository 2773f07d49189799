"""Runs of a report script and the Markdown tables of its report, for the report tests."""

import os
import subprocess
import sys
import tempfile
import unittest

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def section(lines, heading):
    """The lines under HEADING up to the next heading of its level."""
    start = lines.index(heading) + 1
    level = heading.split()[0] + " "
    end = next((k for k in range(start, len(lines)) if lines[k].startswith(level)), len(lines))
    return lines[start:end]


def table_rows(lines):
    return [[field.strip() for field in line.strip().strip("|").split("|")] for line in lines
            if line.startswith("| ")]


def table_row(lines, *cells):
    """The one table row that starts with CELLS."""
    rows = [row for row in table_rows(lines) if row[:len(cells)] == list(cells)]
    if len(rows) != 1:
        raise AssertionError(f"{len(rows)} rows start with {cells}")
    return rows[0]


class ReportRun(unittest.TestCase):
    """A run of a report script in a test folder. A subclass sets script, report_name and, in setUp,
    self.inputs: options by name, each with a value or a list of values."""

    script = None
    report_name = "report.md"

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix=os.path.splitext(self.report_name)[0] + "_")
        self.output = os.path.join(self.folder.name, self.report_name)
        self.environment = dict(os.environ)

    def tearDown(self):
        self.folder.cleanup()

    def run_report(self, *extra, **changed):
        inputs = dict(self.inputs)
        for option, value in changed.items():
            option = "--" + option.replace("_", "-")
            if value is None:
                del inputs[option]
            else:
                inputs[option] = value
        arguments = []
        for option, value in inputs.items():
            for one in value if isinstance(value, list) else [value]:
                arguments += [option, one]
        return subprocess.run([sys.executable, self.script, self.output, *arguments, *extra], cwd=REPOSITORY,
                              env=self.environment, capture_output=True, text=True, check=False)

    def report_lines(self, *extra, **changed):
        result = self.run_report(*extra, **changed)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.output, encoding="utf-8") as report:
            return report.read().splitlines()

    def variant(self, source, old, new, name=None):
        """A copy of SOURCE in the test folder with OLD replaced by NEW."""
        with open(os.path.join(REPOSITORY, source), encoding="utf-8") as handle:
            text = handle.read()
        self.assertIn(old, text)
        path = os.path.join(self.folder.name, name or os.path.basename(source))
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text.replace(old, new))
        return path

    def assert_fails_naming(self, result, *names):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        for name in names:
            self.assertIn(name, result.stderr)
        self.assertFalse(os.path.exists(self.output), "a failed run must write no report")
