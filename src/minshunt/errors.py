"""Errors"""


class MinshuntError(Exception):
    """A problem with the user's input that the tool reports and stops on."""
