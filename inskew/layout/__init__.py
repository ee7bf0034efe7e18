"""klayout.db cell generators for the Inskew row cells."""
