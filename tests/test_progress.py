"""Progress on stderr: plain lines in a log, a bar on a terminal."""

import io

from arwire.progress import Progress


class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_plain_lines():
    stream = io.StringIO()
    progress = Progress("job", stream=stream)
    assert not progress.bar
    progress.start(2)
    progress.done("inv_1 A->Y tables", "7 x 7")
    progress.running(["inv_1 A pin capacitance"])
    progress.note("done build/runs/x")
    progress.done("inv_1 A pin capacitance")
    progress.close()
    assert stream.getvalue().splitlines() == [
        "job [1/2] inv_1 A->Y tables done: 7 x 7",
        "done build/runs/x",
        "job [2/2] inv_1 A pin capacitance done",
    ]


def test_bar_on_a_terminal():
    stream = Terminal()
    progress = Progress("job", stream=stream)
    assert progress.bar and progress.refresh_s
    progress.start(3)
    progress.running(["nand2_1 B->Y tables"])
    progress.done("nand2_1 A->Y tables")
    progress.note("a run line")
    progress.done("nand2_1 B->Y tables")
    progress.done("nand2_1 A pin capacitance")
    progress.close()
    text = stream.getvalue()
    assert "job" in text and "3/3" in text and "running nand2_1 B->Y tables" in text
    assert "a run line\n" in text
    # the bar never prints the plain lines
    assert "[1/3]" not in text


def test_bar_can_be_forced_off():
    stream = Terminal()
    progress = Progress("job", stream=stream, bar=False)
    progress.start(1)
    progress.done("x")
    progress.close()
    assert stream.getvalue() == "job [1/1] x done\n"
