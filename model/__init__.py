"""Behavioural model of the chain and its bench."""
