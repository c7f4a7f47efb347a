"""Parametric reduction: Arnoldi, Methods 2 and 3, the moment proof and corner models."""
