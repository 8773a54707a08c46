"""Thin wrappers around the sign-off tools.  Each runs its tool, parses the tool's own report and returns
a small result; a tool that is missing or that wrote no report raises AvensError with the tool's words."""
