"""Sizing tool for the quick-start Pierce crystal oscillator on SKY130."""
