"""Session-wide settings of the sign-off tests.

--jobs N: ngspice processes at once across every process of the session (each xdist worker and
its Runner pools take slots of ivrclk.spice); `make test` passes its JOBS.  Default: the CPUs this
process may use.
"""
import pytest

from ivrclk import spice


def pytest_addoption(parser):
    parser.addoption("--jobs", type=int, default=None,
                     help="ngspice processes at once, all xdist workers together (make's JOBS); "
                          "default: the CPUs this process may use")


def pytest_configure(config):
    spice.set_job_limit(config.getoption("jobs"))


class Remembered:
    """fn memoized by key(*args) for the session, its failure as well as its result: each test that
    needs a failed computation fails with its reason, and nothing is computed twice."""

    def __init__(self, fn, key=lambda *args: args):
        self.fn, self.key, self.got = fn, key, {}

    def __call__(self, *args):
        k = self.key(*args)
        if k not in self.got:
            try:
                self.got[k] = (True, self.fn(*args))
            except (Exception, pytest.fail.Exception) as e:
                self.got[k] = (False, f"{type(e).__name__}: {e}")
                raise       # the first test that needs it shows the whole traceback
        ok, value = self.got[k]
        if not ok:
            pytest.fail(f"{value}\n(failed earlier in this session; not computed again)", pytrace=False)
        return value


@pytest.fixture(scope="session")
def remembered():
    """remembered(fn, key=...) -> a Remembered: for the fixtures that wrap characterization and benches."""
    return Remembered
