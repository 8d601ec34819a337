"""Bitstream and tone measurements."""
