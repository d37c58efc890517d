"""Tap sizing."""
