"""drytrim support code: simulation runner, measurements and trim rule."""
