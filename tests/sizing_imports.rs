//! The modules of src/sizing import one another without a circle.

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::Path;

type Graph = BTreeMap<String, BTreeSet<String>>;

/// The name of the first path segment at the start of `text`.
fn segment(text: &str) -> String {
    text.trim_start()
        .chars()
        .take_while(|c| c.is_alphanumeric() || *c == '_' || *c == '*')
        .collect()
}

/// The first segments of the items in a `{..}` group at the start of `text`.
fn group(text: &str) -> Vec<String> {
    let mut items = vec![String::new()];
    let mut depth = 0;
    for c in text.chars() {
        match c {
            '{' => {
                depth += 1;
                if depth == 1 {
                    continue;
                }
            }
            '}' => {
                depth -= 1;
                if depth == 0 {
                    break;
                }
            }
            ',' if depth == 1 => {
                items.push(String::new());
                continue;
            }
            _ => {}
        }
        if let Some(item) = items.last_mut() {
            item.push(c);
        }
    }
    items
        .iter()
        .map(|item| segment(item))
        .filter(|name| !name.is_empty())
        .collect()
}

/// The sibling modules that one file names through `super::` or `crate::sizing::`, in `use`
/// lines or in its code. Items of mod.rs count as the module `mod`.
fn imports(own: &str, text: &str, modules: &BTreeSet<String>) -> BTreeSet<String> {
    let code: String = text
        .lines()
        .map(|line| line.split("//").next().unwrap_or(""))
        .collect::<Vec<_>>()
        .join("\n");
    let mut prefixes: Vec<(String, Option<String>)> = vec![("crate::sizing::".to_string(), None)];
    if own == "mod" {
        prefixes.push(("self::".to_string(), None));
        // The parent names its children without a prefix.
        prefixes.extend(
            modules
                .iter()
                .map(|module| (format!("{module}::"), Some(module.clone()))),
        );
    } else {
        prefixes.push(("super::".to_string(), None));
    }
    let mut found = BTreeSet::new();
    for (prefix, named) in &prefixes {
        for (at, _) in code.match_indices(prefix.as_str()) {
            let before = code[..at].chars().next_back().unwrap_or(' ');
            if before.is_alphanumeric() || before == '_' || before == ':' {
                continue;
            }
            let rest = code[at + prefix.len()..].trim_start();
            let names = match named {
                Some(module) => vec![module.clone()],
                None if rest.starts_with('{') => group(rest),
                None => vec![segment(rest)],
            };
            for name in names {
                let target = if modules.contains(&name) {
                    name
                } else {
                    "mod".to_string()
                };
                if target != own {
                    found.insert(target);
                }
            }
        }
    }
    found
}

fn graph(files: &[(&str, &str)]) -> Graph {
    let modules: BTreeSet<String> = files
        .iter()
        .map(|(name, _)| name.to_string())
        .filter(|name| name != "mod")
        .collect();
    files
        .iter()
        .map(|(name, text)| (name.to_string(), imports(name, text, &modules)))
        .collect()
}

/// A chain of imports that comes back to its start, if there is one.
fn circle(graph: &Graph) -> Option<Vec<String>> {
    fn visit(
        node: &str,
        graph: &Graph,
        path: &mut Vec<String>,
        done: &mut BTreeSet<String>,
    ) -> Option<Vec<String>> {
        if let Some(start) = path.iter().position(|step| step == node) {
            let mut found = path[start..].to_vec();
            found.push(node.to_string());
            return Some(found);
        }
        if done.contains(node) {
            return None;
        }
        path.push(node.to_string());
        for next in graph.get(node).into_iter().flatten() {
            if let Some(found) = visit(next, graph, path, done) {
                return Some(found);
            }
        }
        path.pop();
        done.insert(node.to_string());
        None
    }
    let mut done = BTreeSet::new();
    graph
        .keys()
        .find_map(|node| visit(node, graph, &mut Vec::new(), &mut done))
}

#[test]
fn sizing_modules_import_no_circle() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("src/sizing");
    let mut files = Vec::new();
    for entry in fs::read_dir(&folder).unwrap() {
        let path = entry.unwrap().path();
        if path.extension().is_some_and(|extension| extension == "rs") {
            let name = path.file_stem().unwrap().to_string_lossy().to_string();
            files.push((name, fs::read_to_string(&path).unwrap()));
        }
    }
    let named: Vec<(&str, &str)> = files
        .iter()
        .map(|(name, text)| (name.as_str(), text.as_str()))
        .collect();
    let graph = graph(&named);
    assert!(
        graph.values().any(|imported| !imported.is_empty()),
        "no imports were found in {}",
        folder.display()
    );
    if let Some(found) = circle(&graph) {
        panic!("src/sizing imports in a circle: {}", found.join(" -> "));
    }
}

#[test]
fn a_circle_through_grouped_and_inline_paths_is_found() {
    let files = [
        (
            "first",
            "use super::{\n    Sized,\n    second::{self, Thing},\n};\n",
        ),
        (
            "second",
            "// use super::first;\nuse crate::sizing::third::Other;\n",
        ),
        ("third", "fn run() {\n    super::first::go();\n}\n"),
        ("mod", "pub mod first;\npub mod second;\npub mod third;\n"),
    ];
    let graph = graph(&files);
    assert_eq!(
        graph["first"],
        BTreeSet::from(["mod".to_string(), "second".to_string()])
    );
    assert_eq!(graph["second"], BTreeSet::from(["third".to_string()]));
    assert!(graph["mod"].is_empty());
    assert_eq!(
        circle(&graph).unwrap(),
        ["first", "second", "third", "first"]
    );
}

#[test]
fn the_parent_importing_a_child_that_imports_it_is_a_circle() {
    let files = [
        ("child", "use super::Sized;\n"),
        ("mod", "pub mod child;\nuse child::Thing;\n"),
    ];
    let found = circle(&graph(&files)).unwrap();
    assert_eq!(found.first(), found.last());
    assert_eq!(found.len(), 3);
}
