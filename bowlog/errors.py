# Bowlog errors


class ParameterError(ValueError):
    """A parameter that the kit or the generator cannot draw."""


class BuildError(RuntimeError):
    """A tool that failed or wrote nothing."""


class RecordError(ValueError):
    """A simulated or synthetic record that cannot be measured."""
