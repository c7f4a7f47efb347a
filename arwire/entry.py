"""The installed `arwire` script and `python -m arwire`, with Ctrl-C during the first imports also ending in
one line."""

import sys


def main():
    try:
        from .cli import main as command
    except KeyboardInterrupt:
        print("arwire: interrupted", file=sys.stderr, flush=True)
        return 130
    return command()
