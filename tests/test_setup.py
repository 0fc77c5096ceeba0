"""Set-up checks"""

import ast
import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "imports"
PROJECT = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]

# Folders whose imports the project's dependencies must cover
SOURCES = ["geode", "tools", "designs", "examples"]

# Import names that differ from the name of their distribution
DISTRIBUTIONS = {"yaml": "PyYAML"}

# Stamp file, named on the make command line
STAMP = ".installed"


# dependency check

def normalized(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def declared(requirements):
    """Normalized distribution names of requirements such as 'klayout>=0.30'."""
    return {normalized(re.match(r"[A-Za-z0-9._-]+", text.strip()).group()) for text in requirements}


def python_files(root, folders):
    return sorted(path for folder in folders for path in (root / folder).rglob("*.py"))


def local_modules(files):
    """Names that FILES provide themselves: each module's file name and each package's folder name."""
    return {path.stem for path in files} | {path.parent.name for path in files if path.name == "__init__.py"}


def imported(path):
    """Top-level names of the absolute imports in one file."""
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            yield from (alias.name.partition(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            yield node.module.partition(".")[0]


def audit(files, local, requirements):
    """Undeclared distributions with the files that import them, and declared distributions that nothing imports."""
    used = {}
    for path in files:
        for name in imported(path):
            if name in sys.stdlib_module_names or name in local:
                continue
            used.setdefault(normalized(DISTRIBUTIONS.get(name, name)), set()).add(path)

    names = declared(requirements)
    undeclared = {name: sorted(paths) for name, paths in used.items() if name not in names}
    return undeclared, names - used.keys()


def listed(undeclared):
    return "\n".join(f"  {name}: {', '.join(str(path.relative_to(ROOT)) for path in paths)}"
                     for name, paths in sorted(undeclared.items()))


def test_sources_import_only_their_dependencies():
    files = python_files(ROOT, SOURCES)
    undeclared, unused = audit(files, local_modules(files), PROJECT["dependencies"])
    print(f"{len(files)} files under {', '.join(SOURCES)} against {PROJECT['dependencies']}")
    assert not undeclared, f"imported but missing from dependencies in pyproject.toml:\n{listed(undeclared)}"
    assert not unused, f"in dependencies but imported nowhere: {', '.join(sorted(unused))}"


def test_tests_import_only_declared_packages():
    # Take the top folder only, because tests/cases holds files that import undeclared packages on purpose.
    tests = sorted((ROOT / "tests").glob("*.py"))
    # the case generators in tests/cases are local names that a test may import
    local = local_modules(tests + python_files(ROOT, SOURCES) + sorted((ROOT / "tests" / "cases").glob("*.py")))
    extra = PROJECT["optional-dependencies"]["test"]
    undeclared, unused = audit(tests, local, PROJECT["dependencies"] + extra)
    print(f"{len(tests)} test files against the dependencies and the test extra {extra}")
    assert not undeclared, f"imported by the tests but declared nowhere:\n{listed(undeclared)}"

    # allow dependencies that only the sources use
    unused -= declared(PROJECT["dependencies"])
    assert not unused, f"in the test extra but imported by no test: {', '.join(sorted(unused))}"


def test_audit_reports_an_undeclared_package():
    files = python_files(CASES, ["post"])
    undeclared, unused = audit(files, local_modules(files), ["numpy>=1.24", "PyYAML", "scipy"])
    print(f"case tree: undeclared {sorted(undeclared)}, unused {sorted(unused)}")
    assert undeclared == {"matplotlib": [CASES / "post" / "plot.py"]}
    assert unused == {"scipy"}


# install target

@dataclasses.dataclass
class Checkout:
    tree: pathlib.Path
    python: pathlib.Path
    log: pathlib.Path
    prefix: str
    site: pathlib.Path

    def mark_installed(self):
        metadata = self.site / "geode_ladder-0.1.0.dist-info" / "METADATA"
        metadata.parent.mkdir(parents=True)
        metadata.write_text("Metadata-Version: 2.1\nName: geode-ladder\nVersion: 0.1.0\n")

    def stamp(self, prefix=None, age=10):
        """Write the stamp AGE seconds newer than pyproject.toml, or older where AGE is negative."""
        stamp = self.tree / STAMP
        stamp.write_text(f"{prefix or self.prefix}\n")
        project = (self.tree / "pyproject.toml").stat().st_mtime
        os.utime(stamp, (project + age, project + age))

    def install(self):
        """Run make install and return its exit status, its output and whether it called pip."""
        # Drop the settings of an enclosing make, which would otherwise reach this one through MAKEFLAGS.
        environment = {name: value for name, value in os.environ.items()
                       if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        done = subprocess.run(["make", "-C", str(self.tree), "install", f"PYTHON={self.python}", f"STAMP={STAMP}"],
                              capture_output=True, text=True, env=environment, timeout=120)
        output = done.stdout + done.stderr
        print(f"make install exited with {done.returncode}:\n{output.strip()}")
        return done.returncode, output, self.log.exists()


@pytest.fixture
def checkout(tmp_path):
    """A copy of what make install reads, with PYTHON a wrapper that refuses pip install."""
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")

    # copy the files that make install reads
    tree = tmp_path / "tree"
    tree.mkdir()
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(ROOT / name, tree / name)
    shutil.copytree(ROOT / "geode", tree / "geode", ignore=shutil.ignore_patterns("__pycache__"))

    # Run the interpreter from a bare venv, so that the test alone decides whether geode-ladder is there.
    venv = tmp_path / "venv"
    subprocess.run([sys.executable, "-m", "venv", "--without-pip", str(venv)], check=True, timeout=120)

    # refuse pip install in a wrapper
    log = tmp_path / "pip.log"
    python = tmp_path / "python"
    python.write_text(f"""#!/bin/sh
case " $* " in
    *" -m pip install "*)
        echo "$*" >> "{log}"
        echo "wrapper: pip install refused" >&2
        exit 1 ;;
esac
exec "{venv}/bin/python" "$@"
""")
    python.chmod(0o755)

    # ask it where it lives
    where = "import sys, sysconfig; print(sys.prefix); print(sysconfig.get_path('purelib'))"
    asked = subprocess.run([str(python), "-c", where], capture_output=True, text=True, check=True, timeout=60)
    prefix, site = asked.stdout.splitlines()
    print(f"wrapper {python} runs {venv}/bin/python")
    return Checkout(tree=tree, python=python, log=log, prefix=prefix, site=pathlib.Path(site))


def test_install_skips_pip_when_installed_and_stamped(checkout):
    checkout.mark_installed()
    checkout.stamp()
    status, output, pip = checkout.install()
    assert status == 0, "make install failed where geode-ladder is installed and the stamp is fresh"
    assert not pip, "make install called pip although geode-ladder is installed and the stamp is fresh"
    assert "skipped" in output


def test_install_calls_pip_after_pyproject_changes(checkout):
    checkout.mark_installed()
    checkout.stamp(age=-10)
    status, output, pip = checkout.install()
    assert pip, "make install skipped pip although pyproject.toml is newer than the stamp"
    assert status != 0 and "pip install refused" in output


def test_install_calls_pip_without_a_stamp(checkout):
    checkout.mark_installed()
    status, output, pip = checkout.install()
    assert pip, "make install skipped pip without a stamp"
    assert status != 0 and "pip install refused" in output


def test_install_calls_pip_where_the_package_is_missing(checkout):
    checkout.stamp()
    status, output, pip = checkout.install()
    assert pip, "make install skipped pip although geode-ladder is missing from PYTHON"
    assert status != 0 and "pip install refused" in output


def test_install_calls_pip_for_another_python(checkout, tmp_path):
    checkout.mark_installed()
    checkout.stamp(prefix=tmp_path / "other")
    status, output, pip = checkout.install()
    assert pip, "make install skipped pip although the stamp names another Python"
    assert status != 0 and "pip install refused" in output
