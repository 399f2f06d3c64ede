import import_graph


def test_every_module_is_read():
    edges = import_graph.graph()
    assert "skysizer.model" in edges and "skysizer.cells.tile" in edges
    assert all(name.startswith("skysizer") for name in edges)


def test_no_import_circle():
    assert import_graph.circles(import_graph.graph()) == []


def test_circle_is_found():
    edges = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}
    assert import_graph.circles(edges) == [["a", "b", "c"]]


def test_each_stage_imports_only_earlier_stages():
    assert import_graph.stage_errors(import_graph.graph()) == []


def test_later_stage_and_command_imports_are_reported():
    edges = {"skysizer.sizing.tables": {"skysizer.cells.tile"}, "skysizer.cells.tile": {"skysizer.snm"},
             "skysizer.model": {"skysizer.sizing.tables"}, "skysizer.snm": set()}
    errors = import_graph.stage_errors(edges)
    assert len(errors) == 3
    assert any("later stage" in error for error in errors)
    assert any("the command skysizer.snm" in error for error in errors)
    assert any("shared module skysizer.model" in error for error in errors)


def test_no_module_over_the_line_limit():
    assert import_graph.long_modules() == {}
