"""Behavioural model of the akimbo-gauge skew monitor."""
