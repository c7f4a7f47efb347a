"""Timing views: stage runs, delay calculation, SDF, OpenSTA and the unseen-corner check."""
