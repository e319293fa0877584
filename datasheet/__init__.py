"""Datasheet of akimbo-gauge, generated from the last sign-off runs."""
