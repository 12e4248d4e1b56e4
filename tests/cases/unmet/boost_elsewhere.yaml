# boost listed at ss_1v62_m40 and at a point of the full set only (the short form does not measure it)
figures:
  - row: boost
    view: sch
    values: {ss_1v62_m40: 3.5, ss_1v62_125: 3.4}
    command: crafted (tests/cases/check/one_fail)
items: []
