# Test input of tests/test_packages.py: case allowed
import fleck.spice.post as post
from fleck.design import read


def size_stage(text):
    return post.figure(read(text))


def _width():
    return 1
