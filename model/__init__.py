"""Retention model of the Dahwell gain cell."""
