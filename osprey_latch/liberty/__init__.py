"""Liberty writer: fragments per cell x corner (templates/*.j2), merged per corner."""
