"""Behavioural model of the sturdy-MASH 1-1 loop."""
