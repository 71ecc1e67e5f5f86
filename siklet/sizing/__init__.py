"""Sizing: the kit's and the thesis' relations, as code."""
