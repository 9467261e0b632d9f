# Test order

# The ring and link gates run longest, so they start first and on different workers under pytest-xdist
FIRST = ("test_ro_gate.py", "test_link_gates.py")


def pytest_collection_modifyitems(items):
    def rank(item):
        name = item.path.name
        return FIRST.index(name) if name in FIRST else len(FIRST)

    items.sort(key=rank)
