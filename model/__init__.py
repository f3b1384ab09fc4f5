"""Behavioural model of krisetdac and its trim computation."""
