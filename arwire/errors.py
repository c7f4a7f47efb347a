"""The base of every refusal that arwire raises; the command reports each as one line."""


class ArwireError(Exception):
    pass
