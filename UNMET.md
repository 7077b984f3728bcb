# Figures not yet met

The one list of what the library does not yet reach. CI prints it on every run. No
release is cut while a row stands here.

| figure | wanted | measured | since |
|---|---|---|---|
