"""Nets: the RC net, SPEF, MNA matrices, stage netlists and the generated cases."""
