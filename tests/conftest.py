def pytest_configure(config):
    config.addinivalue_line(
        "markers", "built: needs the views that make builds (build/extracted, build/lib); run after the build")
