"""tintrim bench and measurement code."""
