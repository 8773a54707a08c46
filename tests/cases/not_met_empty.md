# What is not met

A not-met list as `python -m avens not-met` writes it when every figure is met (tests/test_notmet.py, `make release`).

Rows: 0.

| kind | rows |
|---|---|
