from ibris.cli import main

raise SystemExit(main())
