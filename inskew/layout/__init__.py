"""Row cell layout generators."""
