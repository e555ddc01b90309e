# Test input of tests/test_packages.py: case private_attribute
def _one(text):
    return text
