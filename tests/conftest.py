def pytest_configure(config):
    # a case that runs by default but takes minutes (tests/test_logicpower.py's end-to-end run)
    config.addinivalue_line("markers", "slow: takes minutes; runs unless deselected with -m 'not slow'")
