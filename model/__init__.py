"""Behavioural model of the amplifier."""
