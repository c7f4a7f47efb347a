"""The installed `arwire` script and `python -m arwire`, with Ctrl-C during the first imports also ending in
one line."""

import signal
import sys


class Ended(KeyboardInterrupt):
    """SIGTERM or SIGHUP, taken as Ctrl-C is. The tools that arwire starts run in process groups of their own,
    so the command must end them itself whichever signal stops it."""

    def __init__(self, number):
        super().__init__(number)
        self.number = number


def end(number, frame):
    raise Ended(number)


def main():
    for number in (signal.SIGTERM, signal.SIGHUP):
        if signal.getsignal(number) is signal.SIG_DFL:
            signal.signal(number, end)
    try:
        from .cli import main as command
    except KeyboardInterrupt as error:
        number = getattr(error, "number", signal.SIGINT)
        print(f"arwire: {stopped_by(number)}", file=sys.stderr, flush=True)
        return 128 + number
    return command()


def stopped_by(number):
    return "interrupted" if number == signal.SIGINT else f"stopped by {signal.Signals(number).name}"
