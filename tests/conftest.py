# ============================================================================
# conftest.py    pytest markers of the project
# ============================================================================


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "kitdeck: runs the kit's own KLayout DRC deck (slow, on by default)")
