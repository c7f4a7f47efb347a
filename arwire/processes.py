"""The tools arwire starts and the thread pools that run them, in a form that Ctrl-C can stop.

Every ngspice, OpenSTA and Yosys run goes through `run`, which starts the tool in a process group of its own
and keeps it in a table while it runs. A tool in its own group never sees the terminal's Ctrl-C (ngspice in
batch mode would ignore it anyway), so the command alone decides: on an interrupt it calls `stop`, which
kills every group in the table and lets no further tool start, and `pool` drops the tasks still queued.
"""

import os
import signal
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager


class Interrupted(KeyboardInterrupt):
    """A tool that the command's interrupt stopped, or would have started after it."""


SIGNALS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)  # the ones that stop a command
lock = threading.RLock()
running = set()
stopping = threading.Event()


def reset():
    """Allow tools again; a command calls this as it starts, since a test may run several in one process."""
    with lock:
        stopping.clear()


def run(arguments, capture_output=False, **options):
    """subprocess.run for a tool, with its result; raises Interrupted once `stop` has been called."""
    if capture_output:
        options["stdout"] = options["stderr"] = subprocess.PIPE
    # Ctrl-C is held off while the process is started and entered in the table, so that no tool is left
    # running unseen
    with deferred(), lock:
        if stopping.is_set():
            raise Interrupted()
        process = subprocess.Popen(arguments, process_group=0, **options)
        running.add(process)
    try:
        stdout, stderr = process.communicate()
    except BaseException:
        kill(process)
        process.wait()
        raise
    finally:
        with lock:
            running.discard(process)
    if stopping.is_set():
        raise Interrupted()
    return subprocess.CompletedProcess(arguments, process.returncode, stdout, stderr)


def kill(process):
    # the whole group, since Yosys runs ABC as a process of its own
    if process.returncode is None:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def stop():
    """Kill every tool running and start no more."""
    with lock:
        stopping.set()
        for process in running:
            kill(process)


@contextmanager
def pool(jobs):
    """A thread pool that drops its queued tasks when the block fails, and on Ctrl-C also kills the tools
    running, so that it shuts down at once."""
    executor = ThreadPoolExecutor(max_workers=jobs)
    try:
        yield executor
    except BaseException as error:
        if isinstance(error, KeyboardInterrupt):
            stop()
        executor.shutdown(wait=True, cancel_futures=True)
        raise
    executor.shutdown(wait=True)


@contextmanager
def deferred():
    """Hold off Ctrl-C, SIGTERM and SIGHUP until the block is done, then act on the first: for a step that must
    not be cut in two, such as writing a set of output files. Only the main thread receives signals, so
    elsewhere this does nothing."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    # only a signal that Python handles is held, so one left at its default or ignored keeps its own action
    caught = []
    previous = {number: signal.signal(number, lambda number, frame: caught.append((number, frame)))
                for number in SIGNALS if callable(signal.getsignal(number))}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
        if caught:
            previous[caught[0][0]](*caught[0])
