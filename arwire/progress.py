"""Progress of a long job on stderr.

On a terminal a tqdm bar counts the finished tasks and names the ones still running. Anywhere else,
such as a CI log, each finished task prints one plain line, so the log stays readable.
"""

import sys
import threading

from tqdm import tqdm


class Progress:
    def __init__(self, title, stream=None, bar=None, unit="table"):
        self.title = title
        self.unit = unit
        self.stream = stream or sys.stderr
        self.bar = self.stream.isatty() if bar is None else bar
        # how often the bar's list of running tasks is brought up to date; plain lines need no refresh
        self.refresh_s = 1.0 if self.bar else None
        self.total = 0
        self.finished = 0
        self.lock = threading.Lock()
        self.tqdm = None

    def start(self, total):
        self.total = total
        self.finished = 0
        if self.bar:
            self.tqdm = tqdm(total=total, desc=self.title, unit=self.unit, file=self.stream,
                             dynamic_ncols=True, leave=True)

    def done(self, label, detail=""):
        with self.lock:
            self.finished += 1
            if self.tqdm is not None:
                self.tqdm.update(1)
            else:
                tail = f": {detail}" if detail else ""
                print(f"{self.title} [{self.finished}/{self.total}] {label} done{tail}", file=self.stream,
                      flush=True)

    def running(self, labels):
        if self.tqdm is not None:
            with self.lock:
                self.tqdm.set_postfix_str(f"running {', '.join(labels)}" if labels else "")

    def note(self, text):
        """A line of its own, printed above the bar where there is one."""
        with self.lock:
            if self.tqdm is not None:
                self.tqdm.write(text, file=self.stream)
            else:
                print(text, file=self.stream, flush=True)

    def close(self):
        if self.tqdm is not None:
            self.tqdm.set_postfix_str("")
            self.tqdm.close()
            self.tqdm = None
