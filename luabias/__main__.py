from luabias.cli import main

raise SystemExit(main())
