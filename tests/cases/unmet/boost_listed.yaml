# boost listed as failing at ss_1v62_m40 with the value tests/cases/check/one_fail carries
figures:
  - row: boost
    view: sch
    values: {ss_1v62_m40: 3.5}
    command: crafted (tests/cases/check/one_fail)
    attempts:
      - {what: "a crafted attempt", figure: 3.2, doc: tests/test_unmet.py}
items:
  - id: widget
    what: a crafted item of the brief not built yet
    proof: tests/test_unmet.py
    exists: [widget/widget.sch]
