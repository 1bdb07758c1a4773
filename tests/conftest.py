# ----------------------------------------------------------------------------
# conftest.py  Markers shared by the postcorner tests
# ----------------------------------------------------------------------------

# postcorner sets one BLAS thread before any test module imports numpy
import postcorner  # noqa: F401


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "miss: a listed miss, run and printed but not failing CI")
